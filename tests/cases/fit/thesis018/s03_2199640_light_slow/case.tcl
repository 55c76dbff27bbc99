# Case thesis018/s03_2199640_light_slow, written by study/generate.tcl. Do not edit.
name s03_2199640_light_slow
workload thesis018
seed 2199640
sinks 3
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 3.48496e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 1.01885e-14
total_load 1.86792e-14
least_load 9.08315e-15
max_capacitance 7.08844e-13
path_resistance 4.27377
driver_resistance 2041.68
