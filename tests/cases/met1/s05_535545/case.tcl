# Case met1/s05_535545, written by study/generate.tcl. Do not edit.
name s05_535545
workload met1
seed 535545
sinks 5
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 5.33439e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink5 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
}
wire_capacitance 1.31297e-13
total_load 1.56844e-13
least_load 2.63942e-14
max_capacitance 1.41742e-12
path_resistance 543.135
driver_resistance 1020.82
