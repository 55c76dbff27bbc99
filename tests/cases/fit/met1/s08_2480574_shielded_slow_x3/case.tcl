# Case met1/s08_2480574_shielded_slow_x3, written by study/generate.tcl. Do not edit.
name s08_2480574_shielded_slow_x3
workload met1
seed 2480574
sinks 8
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 1.2601e-09
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink5 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink6 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink7 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink8 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
}
wire_capacitance 2.99393e-13
total_load 3.20715e-13
least_load 2.26778e-14
max_capacitance 7.08844e-13
path_resistance 2219.28
driver_resistance 2041.68
band shielded
shielded_sink sink5
falling_resistance 739.758
target_multiple 3
target_path_resistance 2219.28
limited_by_max_capacitance 0
