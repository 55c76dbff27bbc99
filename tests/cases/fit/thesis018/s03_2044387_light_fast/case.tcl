# Case thesis018/s03_2044387_light_fast, written by study/generate.tcl. Do not edit.
name s03_2044387_light_fast
workload thesis018
seed 2044387
sinks 3
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {receivers receivers}
input_slew 3.01973e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
}
wire_capacitance 7.99345e-15
total_load 1.65486e-14
least_load 9.14763e-15
max_capacitance 1.769e-13
path_resistance 5.23376
driver_resistance 8166.64
