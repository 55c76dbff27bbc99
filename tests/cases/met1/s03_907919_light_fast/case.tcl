# Case met1/s03_907919_light_fast, written by study/generate.tcl. Do not edit.
name s03_907919_light_fast
workload met1
seed 907919
sinks 3
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {receivers}
input_slew 1.33921e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
}
wire_capacitance 2.7429e-15
total_load 1.12982e-14
least_load 9.06376e-15
max_capacitance 1.769e-13
path_resistance 13.9892
driver_resistance 8166.64
