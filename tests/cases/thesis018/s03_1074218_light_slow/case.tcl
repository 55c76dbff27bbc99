# Case thesis018/s03_1074218_light_slow, written by study/generate.tcl. Do not edit.
name s03_1074218_light_slow
workload thesis018
seed 1074218
sinks 3
driver {cell sky130_fd_sc_hd__a21oi_1 pin A2 output Y side {A1 1 B1 0}}
refused {receivers receivers receivers receivers}
input_slew 9.86443e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
}
wire_capacitance 1.06941e-15
total_load 7.4973e-15
least_load 7.02039e-15
max_capacitance 8.5126e-14
path_resistance 0.468209
driver_resistance 16458.5
