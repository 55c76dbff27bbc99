# Case met1/s05_1272193_shielded_fast, written by study/generate.tcl. Do not edit.
name s05_1272193_shielded_fast
workload met1
seed 1272193
sinks 5
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 4.00952e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
}
wire_capacitance 6.46694e-13
total_load 6.72325e-13
least_load 2.64784e-14
max_capacitance 1.41742e-12
path_resistance 2465.8
driver_resistance 1020.82
band shielded
shielded_sink sink5
falling_resistance 378.589
target_path_resistance 113.577
limited_by_max_capacitance 0
