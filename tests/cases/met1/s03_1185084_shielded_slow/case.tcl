# Case met1/s03_1185084_shielded_slow, written by study/generate.tcl. Do not edit.
name s03_1185084_shielded_slow
workload met1
seed 1185084
sinks 3
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 1.33178e-09
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
}
wire_capacitance 7.07406e-14
total_load 8.35807e-14
least_load 1.33486e-14
max_capacitance 3.54111e-13
path_resistance 549.641
driver_resistance 4083.34
band shielded
shielded_sink sink2
falling_resistance 1475.42
target_path_resistance 442.627
limited_by_max_capacitance 0
