# Case met1/s08_2591469_shielded_fast_x3, written by study/generate.tcl. Do not edit.
name s08_2591469_shielded_fast_x3
workload met1
seed 2591469
sinks 8
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 3.03316e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink5 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink6 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink7 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink8 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 9.03584e-13
total_load 9.20477e-13
least_load 1.82488e-14
max_capacitance 1.41742e-12
path_resistance 2615.81
driver_resistance 1020.82
band shielded
shielded_sink sink4
falling_resistance 378.589
target_multiple 3
target_path_resistance 1135.77
limited_by_max_capacitance 0
