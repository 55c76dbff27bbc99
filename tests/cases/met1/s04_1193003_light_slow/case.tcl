# Case met1/s04_1193003_light_slow, written by study/generate.tcl. Do not edit.
name s04_1193003_light_slow
workload met1
seed 1193003
sinks 4
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 1.41759e-09
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
}
wire_capacitance 1.24628e-15
total_load 2.48138e-14
least_load 2.42455e-14
max_capacitance 7.08844e-13
path_resistance 5.24206
driver_resistance 2041.68
