# Case met1/s08_2643220_shielded_slow_x10, written by study/generate.tcl. Do not edit.
name s08_2643220_shielded_slow_x10
workload met1
seed 2643220
sinks 8
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 1.39467e-09
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink4 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink6 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink7 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink8 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 5.22117e-13
total_load 5.60553e-13
least_load 3.97921e-14
max_capacitance 1.41742e-12
path_resistance 3764.51
driver_resistance 1020.82
band shielded
shielded_sink sink3
falling_resistance 376.451
target_multiple 10
target_path_resistance 3764.51
limited_by_max_capacitance 0
