# Case met1/s05_2251391_shielded_fast, written by study/generate.tcl. Do not edit.
name s05_2251391_shielded_fast
workload met1
seed 2251391
sinks 5
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 3.97026e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink4 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink5 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
}
wire_capacitance 1.07264e-13
total_load 1.32894e-13
least_load 2.64781e-14
max_capacitance 1.41742e-12
path_resistance 458.549
driver_resistance 1020.82
band shielded
shielded_sink sink4
falling_resistance 378.589
target_path_resistance 113.577
limited_by_max_capacitance 0
