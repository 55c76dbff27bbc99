# Case thesis018/s03_1343464_light_fast, written by study/generate.tcl. Do not edit.
name s03_1343464_light_fast
workload thesis018
seed 1343464
sinks 3
driver {cell sky130_fd_sc_hd__a21oi_1 pin A1 output Y side {A2 1 B1 0}}
refused {receivers}
input_slew 1.67263e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
}
wire_capacitance 9.41961e-16
total_load 7.25566e-15
least_load 6.9062e-15
max_capacitance 8.5126e-14
path_resistance 0.325073
driver_resistance 16458.5
