# Case met1/s03_1327626_shielded_slow, written by study/generate.tcl. Do not edit.
name s03_1327626_shielded_slow
workload met1
seed 1327626
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin B output Y side {A 1}}
refused {}
input_slew 8.17153e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 1.55879e-13
total_load 1.68669e-13
least_load 1.32991e-14
max_capacitance 1.75393e-13
path_resistance 1443.23
driver_resistance 8170.36
band shielded
shielded_sink sink1
falling_resistance 4810.78
target_path_resistance 1443.23
limited_by_max_capacitance 0
