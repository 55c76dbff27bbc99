# Case met1/s05_2391858_heavy_slow, written by study/generate.tcl. Do not edit.
name s05_2391858_heavy_slow
workload met1
seed 2391858
sinks 5
driver {cell sky130_fd_sc_hd__a21oi_1 pin A1 output Y side {A2 1 B1 0}}
refused {}
input_slew 3.02649e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
}
wire_capacitance 4.29299e-14
total_load 5.99862e-14
least_load 1.79037e-14
max_capacitance 8.5126e-14
path_resistance 169.744
driver_resistance 16458.5
