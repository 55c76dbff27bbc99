# Case thesis018/s10_290056, written by study/generate.tcl. Do not edit.
name s10_290056
workload thesis018
seed 290056
sinks 10
driver {cell sky130_fd_sc_hd__a21oi_1 pin A2 output Y side {A1 1 B1 0}}
refused {}
input_slew 7.00686e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink4 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink5 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink6 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink7 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink8 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink9 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink10 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
}
wire_capacitance 1.28535e-14
total_load 8.33929e-14
least_load 7.25143e-14
max_capacitance 8.5126e-14
path_resistance 3.38105
driver_resistance 16458.5
