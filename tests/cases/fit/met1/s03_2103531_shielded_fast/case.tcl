# Case met1/s03_2103531_shielded_fast, written by study/generate.tcl. Do not edit.
name s03_2103531_shielded_fast
workload met1
seed 2103531
sinks 3
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 1.94946e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
}
wire_capacitance 2.22613e-13
total_load 2.31104e-13
least_load 8.99911e-15
max_capacitance 3.54111e-13
path_resistance 1571.62
driver_resistance 4083.34
band shielded
shielded_sink sink1
falling_resistance 1518.7
target_path_resistance 455.61
limited_by_max_capacitance 0
