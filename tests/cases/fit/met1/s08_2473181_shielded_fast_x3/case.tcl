# Case met1/s08_2473181_shielded_fast_x3, written by study/generate.tcl. Do not edit.
name s08_2473181_shielded_fast_x3
workload met1
seed 2473181
sinks 8
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 3.27935e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink5 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink6 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink7 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink8 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
}
wire_capacitance 4.62676e-13
total_load 4.86006e-13
least_load 2.46854e-14
max_capacitance 7.08844e-13
path_resistance 2271.31
driver_resistance 2041.68
band shielded
shielded_sink sink6
falling_resistance 757.102
target_multiple 3
target_path_resistance 2271.3
limited_by_max_capacitance 0
