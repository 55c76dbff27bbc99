# Case thesis018/s03_2347500_light_slow, written by study/generate.tcl. Do not edit.
name s03_2347500_light_slow
workload thesis018
seed 2347500
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin B output Y side {A 1}}
refused {}
input_slew 3.28008e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 1.7839e-15
total_load 1.03541e-14
least_load 9.16272e-15
max_capacitance 1.75393e-13
path_resistance 0.600121
driver_resistance 8170.36
