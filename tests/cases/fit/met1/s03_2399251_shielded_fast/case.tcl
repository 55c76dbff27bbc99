# Case met1/s03_2399251_shielded_fast, written by study/generate.tcl. Do not edit.
name s03_2399251_shielded_fast
workload met1
seed 2399251
sinks 3
driver {cell sky130_fd_sc_hd__a21oi_1 pin A2 output Y side {A1 1 B1 0}}
refused {}
input_slew 1.72698e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 7.6685e-14
total_load 8.5126e-14
least_load 8.94953e-15
max_capacitance 8.5126e-14
path_resistance 806.171
driver_resistance 16458.5
band shielded
shielded_sink sink3
falling_resistance 5162.27
target_path_resistance 1548.68
limited_by_max_capacitance 1
