# Case met1/s03_1137570_shielded_slow, written by study/generate.tcl. Do not edit.
name s03_1137570_shielded_slow
workload met1
seed 1137570
sinks 3
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {}
input_slew 2.9497e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 8.57294e-14
total_load 1.0712e-13
least_load 2.1899e-14
max_capacitance 1.769e-13
path_resistance 871.816
driver_resistance 8166.64
band shielded
shielded_sink sink2
falling_resistance 2906.05
target_path_resistance 871.816
limited_by_max_capacitance 0
