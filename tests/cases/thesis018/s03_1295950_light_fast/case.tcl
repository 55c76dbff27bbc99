# Case thesis018/s03_1295950_light_fast, written by study/generate.tcl. Do not edit.
name s03_1295950_light_fast
workload thesis018
seed 1295950
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin A output Y side {B 1}}
refused {receivers}
input_slew 3.38367e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
}
wire_capacitance 3.82144e-15
total_load 1.23767e-14
least_load 9.14781e-15
max_capacitance 1.75393e-13
path_resistance 1.59273
driver_resistance 8170.36
