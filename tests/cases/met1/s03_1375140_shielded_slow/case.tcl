# Case met1/s03_1375140_shielded_slow, written by study/generate.tcl. Do not edit.
name s03_1375140_shielded_slow
workload met1
seed 1375140
sinks 3
driver {cell sky130_fd_sc_hd__a21oi_1 pin B1 output Y side {A1 0 A2 0}}
refused {}
input_slew 6.94374e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 7.64446e-14
total_load 8.49503e-14
least_load 9.01401e-15
max_capacitance 8.5126e-14
path_resistance 779.693
driver_resistance 16458.5
band shielded
shielded_sink sink1
falling_resistance 2598.98
target_path_resistance 779.693
limited_by_max_capacitance 0
