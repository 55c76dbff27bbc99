# Case thesis018/s03_2340107_light_fast, written by study/generate.tcl. Do not edit.
name s03_2340107_light_fast
workload thesis018
seed 2340107
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin A output Y side {B 1}}
refused {receivers receivers receivers}
input_slew 2.07778e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 1.05087e-14
total_load 1.68073e-14
least_load 6.89108e-15
max_capacitance 1.75393e-13
path_resistance 3.8866
driver_resistance 8170.36
