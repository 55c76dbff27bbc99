# Case met1/s06_559302, written by study/generate.tcl. Do not edit.
name s06_559302
workload met1
seed 559302
sinks 6
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 2.084e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink6 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 4.6903e-14
total_load 8.32267e-14
least_load 3.73406e-14
max_capacitance 7.08844e-13
path_resistance 143.14
driver_resistance 2041.68
