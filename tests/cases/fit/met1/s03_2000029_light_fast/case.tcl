# Case met1/s03_2000029_light_fast, written by study/generate.tcl. Do not edit.
name s03_2000029_light_fast
workload met1
seed 2000029
sinks 3
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {receivers}
input_slew 1.22358e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 5.70178e-15
total_load 1.208e-14
least_load 6.88665e-15
max_capacitance 1.769e-13
path_resistance 30.4345
driver_resistance 8166.64
