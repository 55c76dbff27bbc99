# Case met1/s04_2177461_shielded_fast, written by study/generate.tcl. Do not edit.
name s04_2177461_shielded_fast
workload met1
seed 2177461
sinks 4
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 1.15992e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 1.02297e-13
total_load 1.27928e-13
least_load 2.63086e-14
max_capacitance 7.08844e-13
path_resistance 408.153
driver_resistance 2041.68
band shielded
shielded_sink sink3
falling_resistance 761.689
target_path_resistance 228.507
limited_by_max_capacitance 0
