# Case met1/s03_2036994_shielded_slow, written by study/generate.tcl. Do not edit.
name s03_2036994_shielded_slow
workload met1
seed 2036994
sinks 3
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {}
input_slew 8.58665e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 8.72647e-14
total_load 9.36431e-14
least_load 6.88681e-15
max_capacitance 1.769e-13
path_resistance 837.124
driver_resistance 8166.64
band shielded
shielded_sink sink1
falling_resistance 2790.41
target_path_resistance 837.124
limited_by_max_capacitance 0
