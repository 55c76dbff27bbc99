# Case thesis018/s07_234623, written by study/generate.tcl. Do not edit.
name s07_234623
workload thesis018
seed 234623
sinks 7
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 7.72122e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink5 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink6 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink7 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
}
wire_capacitance 2.02067e-13
total_load 2.38282e-13
least_load 3.75969e-14
max_capacitance 1.41742e-12
path_resistance 43.5089
driver_resistance 1020.82
