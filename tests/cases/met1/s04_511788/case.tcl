# Case met1/s04_511788, written by study/generate.tcl. Do not edit.
name s04_511788
workload met1
seed 511788
sinks 4
driver {cell sky130_fd_sc_hd__nand2_1 pin B output Y side {A 1}}
refused {}
input_slew 5.95763e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 1.45021e-14
total_load 2.29585e-14
least_load 9.13433e-15
max_capacitance 1.75393e-13
path_resistance 73.2912
driver_resistance 8170.36
