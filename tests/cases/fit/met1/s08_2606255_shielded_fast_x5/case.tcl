# Case met1/s08_2606255_shielded_fast_x5, written by study/generate.tcl. Do not edit.
name s08_2606255_shielded_fast_x5
workload met1
seed 2606255
sinks 8
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 1.05757e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink4 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink5 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink6 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink7 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink8 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 2.2323e-13
total_load 2.57442e-13
least_load 3.55674e-14
max_capacitance 1.41742e-12
path_resistance 1904.12
driver_resistance 1020.82
band shielded
shielded_sink sink1
falling_resistance 380.823
target_multiple 5
target_path_resistance 1904.11
limited_by_max_capacitance 0
