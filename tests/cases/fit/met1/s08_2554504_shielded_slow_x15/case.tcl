# Case met1/s08_2554504_shielded_slow_x15, written by study/generate.tcl. Do not edit.
name s08_2554504_shielded_slow_x15
workload met1
seed 2554504
sinks 8
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 9.73981e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink4 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink6 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink7 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink8 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
}
wire_capacitance 6.74796e-13
total_load 7.08844e-13
least_load 3.54037e-14
max_capacitance 7.08844e-13
path_resistance 7097.19
driver_resistance 2041.68
band shielded
shielded_sink sink1
falling_resistance 719.928
target_multiple 15
target_path_resistance 10798.9
limited_by_max_capacitance 1
