# Case thesis018/s07_218785, written by study/generate.tcl. Do not edit.
name s07_218785
workload thesis018
seed 218785
sinks 7
driver {cell sky130_fd_sc_hd__a21oi_1 pin B1 output Y side {A1 0 A2 0}}
refused {}
input_slew 1.23723e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink5 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink6 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink7 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
}
wire_capacitance 3.82536e-14
total_load 6.81997e-14
least_load 3.13286e-14
max_capacitance 8.5126e-14
path_resistance 11.1496
driver_resistance 16458.5
