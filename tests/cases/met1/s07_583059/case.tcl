# Case met1/s07_583059, written by study/generate.tcl. Do not edit.
name s07_583059
workload met1
seed 583059
sinks 7
driver {cell sky130_fd_sc_hd__a21oi_1 pin A1 output Y side {A2 1 B1 0}}
refused {}
input_slew 5.43353e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink6 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink7 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 2.67758e-14
total_load 5.24067e-14
least_load 2.68173e-14
max_capacitance 8.5126e-14
path_resistance 105.571
driver_resistance 16458.5
