# Case met1/s03_2377072_light_slow, written by study/generate.tcl. Do not edit.
name s03_2377072_light_slow
workload met1
seed 2377072
sinks 3
driver {cell sky130_fd_sc_hd__a21oi_1 pin A2 output Y side {A1 1 B1 0}}
refused {receivers receivers receivers receivers receivers receivers receivers}
input_slew 8.26566e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 1.11592e-15
total_load 7.44469e-15
least_load 6.83724e-15
max_capacitance 8.5126e-14
path_resistance 6.06091
driver_resistance 16458.5
