# Case thesis018/s03_2414037_light_fast, written by study/generate.tcl. Do not edit.
name s03_2414037_light_fast
workload thesis018
seed 2414037
sinks 3
driver {cell sky130_fd_sc_hd__a21oi_1 pin A1 output Y side {A2 1 B1 0}}
refused {receivers receivers receivers receivers receivers}
input_slew 2.8858e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 6.47091e-16
total_load 7.02545e-15
least_load 6.97086e-15
max_capacitance 8.5126e-14
path_resistance 0.279544
driver_resistance 16458.5
