# Case thesis018/s03_947514_light_slow, written by study/generate.tcl. Do not edit.
name s03_947514_light_slow
workload thesis018
seed 947514
sinks 3
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 5.6574e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
}
wire_capacitance 8.54506e-15
total_load 2.99357e-14
least_load 2.19831e-14
max_capacitance 3.54111e-13
path_resistance 3.48564
driver_resistance 4083.34
