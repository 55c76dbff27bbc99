# Case met1/s08_2510146_shielded_slow_x8, written by study/generate.tcl. Do not edit.
name s08_2510146_shielded_slow_x8
workload met1
seed 2510146
sinks 8
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 8.13935e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink5 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink6 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink7 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink8 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 6.6131e-13
total_load 6.80448e-13
least_load 2.04951e-14
max_capacitance 7.08844e-13
path_resistance 5660.52
driver_resistance 2041.68
band shielded
shielded_sink sink8
falling_resistance 707.566
target_multiple 8
target_path_resistance 5660.53
limited_by_max_capacitance 0
