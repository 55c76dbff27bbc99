# Case met1/s07_598897, written by study/generate.tcl. Do not edit.
name s07_598897
workload met1
seed 598897
sinks 7
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 3.39093e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink5 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink6 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink7 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
}
wire_capacitance 5.33624e-14
total_load 7.03737e-14
least_load 1.81978e-14
max_capacitance 1.41742e-12
path_resistance 190.258
driver_resistance 1020.82
