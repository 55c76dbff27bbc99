# Case thesis018/s03_1105894_light_fast, written by study/generate.tcl. Do not edit.
name s03_1105894_light_fast
workload thesis018
seed 1105894
sinks 3
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {receivers receivers receivers}
input_slew 1.16143e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 1.54073e-15
total_load 7.89955e-15
least_load 6.95132e-15
max_capacitance 1.769e-13
path_resistance 0.559781
driver_resistance 8166.64
