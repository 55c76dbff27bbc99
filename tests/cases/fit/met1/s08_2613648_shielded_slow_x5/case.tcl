# Case met1/s08_2613648_shielded_slow_x5, written by study/generate.tcl. Do not edit.
name s08_2613648_shielded_slow_x5
workload met1
seed 2613648
sinks 8
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 4.06371e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink3 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink4 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink6 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink7 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink8 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
}
wire_capacitance 8.08224e-13
total_load 8.61772e-13
least_load 5.49037e-14
max_capacitance 1.41742e-12
path_resistance 3102.05
driver_resistance 1020.82
band shielded
shielded_sink sink8
falling_resistance 362.304
target_multiple 5
target_path_resistance 1811.52
limited_by_max_capacitance 0
