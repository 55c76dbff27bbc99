# Case met1/s03_2081352_light_slow, written by study/generate.tcl. Do not edit.
name s03_2081352_light_slow
workload met1
seed 2081352
sinks 3
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {receivers}
input_slew 5.84951e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
}
wire_capacitance 6.02435e-15
total_load 3.17344e-14
least_load 2.62185e-14
max_capacitance 3.54111e-13
path_resistance 42.204
driver_resistance 4083.34
