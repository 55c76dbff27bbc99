# Case thesis018/s05_2428823_heavy_fast, written by study/generate.tcl. Do not edit.
name s05_2428823_heavy_fast
workload thesis018
seed 2428823
sinks 5
driver {cell sky130_fd_sc_hd__a21oi_1 pin B1 output Y side {A1 0 A2 0}}
refused {}
input_slew 1.07966e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink4 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
}
wire_capacitance 2.59509e-14
total_load 4.30566e-14
least_load 1.80932e-14
max_capacitance 8.5126e-14
path_resistance 11.8472
driver_resistance 16458.5
