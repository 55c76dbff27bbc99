# Case met1/s03_2007422_light_slow, written by study/generate.tcl. Do not edit.
name s03_2007422_light_slow
workload met1
seed 2007422
sinks 3
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {receivers receivers}
input_slew 6.58835e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
}
wire_capacitance 4.96293e-15
total_load 1.13906e-14
least_load 6.93617e-15
max_capacitance 1.769e-13
path_resistance 21.6943
driver_resistance 8166.64
