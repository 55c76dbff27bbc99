# Case met1/s03_1066299_light_fast, written by study/generate.tcl. Do not edit.
name s03_1066299_light_fast
workload met1
seed 1066299
sinks 3
driver {cell sky130_fd_sc_hd__a21oi_1 pin A1 output Y side {A2 1 B1 0}}
refused {receivers receivers}
input_slew 4.36085e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
}
wire_capacitance 1.88614e-15
total_load 8.29876e-15
least_load 6.92107e-15
max_capacitance 8.5126e-14
path_resistance 9.01408
driver_resistance 16458.5
