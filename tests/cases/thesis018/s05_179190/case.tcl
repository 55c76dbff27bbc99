# Case thesis018/s05_179190, written by study/generate.tcl. Do not edit.
name s05_179190
workload thesis018
seed 179190
sinks 5
driver {cell sky130_fd_sc_hd__a21oi_1 pin B1 output Y side {A1 0 A2 0}}
refused {}
input_slew 1.85172e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
}
wire_capacitance 3.11978e-14
total_load 5.47312e-14
least_load 2.45209e-14
max_capacitance 8.5126e-14
path_resistance 13.5463
driver_resistance 16458.5
