# Case thesis018/s05_1010866_light_slow, written by study/generate.tcl. Do not edit.
name s05_1010866_light_slow
workload thesis018
seed 1010866
sinks 5
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 1.07946e-09
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink4 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
}
wire_capacitance 3.27971e-14
total_load 6.48553e-14
least_load 3.30457e-14
max_capacitance 1.41742e-12
path_resistance 9.57263
driver_resistance 1020.82
