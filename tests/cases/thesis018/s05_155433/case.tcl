# Case thesis018/s05_155433, written by study/generate.tcl. Do not edit.
name s05_155433
workload thesis018
seed 155433
sinks 5
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 1.48005e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink5 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
}
wire_capacitance 2.89349e-14
total_load 6.10382e-14
least_load 3.30908e-14
max_capacitance 3.54111e-13
path_resistance 10.2066
driver_resistance 4083.34
