# Case met1/s08_622654, written by study/generate.tcl. Do not edit.
name s08_622654
workload met1
seed 622654
sinks 8
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 3.04449e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink5 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink6 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink7 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink8 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 2.71627e-13
total_load 3.03552e-13
least_load 3.3281e-14
max_capacitance 3.54111e-13
path_resistance 690.405
driver_resistance 4083.34
