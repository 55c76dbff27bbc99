# Case met1/s03_2303142_light_slow, written by study/generate.tcl. Do not edit.
name s03_2303142_light_slow
workload met1
seed 2303142
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin B output Y side {A 1}}
refused {receivers receivers}
input_slew 9.74472e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
}
wire_capacitance 4.43339e-15
total_load 1.07966e-14
least_load 6.87167e-15
max_capacitance 1.75393e-13
path_resistance 25.4519
driver_resistance 8170.36
