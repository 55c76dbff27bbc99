# Case thesis018/s05_1359302_heavy_fast, written by study/generate.tcl. Do not edit.
name s05_1359302_heavy_fast
workload thesis018
seed 1359302
sinks 5
driver {cell sky130_fd_sc_hd__a21oi_1 pin A1 output Y side {A2 1 B1 0}}
refused {}
input_slew 4.07347e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink5 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 3.59862e-14
total_load 4.65309e-14
least_load 1.15322e-14
max_capacitance 8.5126e-14
path_resistance 15.552
driver_resistance 16458.5
