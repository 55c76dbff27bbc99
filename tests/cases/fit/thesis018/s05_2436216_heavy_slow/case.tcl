# Case thesis018/s05_2436216_heavy_slow, written by study/generate.tcl. Do not edit.
name s05_2436216_heavy_slow
workload thesis018
seed 2436216
sinks 5
driver {cell sky130_fd_sc_hd__a21oi_1 pin A1 output Y side {A2 1 B1 0}}
refused {}
input_slew 1.16123e-09
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink4 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink5 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 4.2599e-14
total_load 5.31678e-14
least_load 1.15564e-14
max_capacitance 8.5126e-14
path_resistance 18.8282
driver_resistance 16458.5
