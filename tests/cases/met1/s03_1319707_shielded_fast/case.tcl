# Case met1/s03_1319707_shielded_fast, written by study/generate.tcl. Do not edit.
name s03_1319707_shielded_fast
workload met1
seed 1319707
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin A output Y side {B 1}}
refused {}
input_slew 2.97413e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 1.47288e-13
total_load 1.68614e-13
least_load 2.18346e-14
max_capacitance 1.75393e-13
path_resistance 1545.23
driver_resistance 8170.36
band shielded
shielded_sink sink3
falling_resistance 5150.78
target_path_resistance 1545.23
limited_by_max_capacitance 0
