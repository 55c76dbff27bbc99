# Case met1/s09_646411, written by study/generate.tcl. Do not edit.
name s09_646411
workload met1
seed 646411
sinks 9
driver {cell sky130_fd_sc_hd__a21oi_1 pin A2 output Y side {A1 1 B1 0}}
refused {}
input_slew 2.02025e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink5 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink6 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink7 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink8 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink9 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
}
wire_capacitance 3.26273e-14
total_load 5.38851e-14
least_load 2.27832e-14
max_capacitance 8.5126e-14
path_resistance 83.3334
driver_resistance 16458.5
