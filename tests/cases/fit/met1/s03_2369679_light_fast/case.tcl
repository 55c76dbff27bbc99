# Case met1/s03_2369679_light_fast, written by study/generate.tcl. Do not edit.
name s03_2369679_light_fast
workload met1
seed 2369679
sinks 3
driver {cell sky130_fd_sc_hd__a21oi_1 pin A1 output Y side {A2 1 B1 0}}
refused {receivers receivers receivers receivers receivers receivers}
input_slew 2.64369e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 1.0541e-15
total_load 7.3678e-15
least_load 6.82216e-15
max_capacitance 8.5126e-14
path_resistance 6.13879
driver_resistance 16458.5
