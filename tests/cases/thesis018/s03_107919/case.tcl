# Case thesis018/s03_107919, written by study/generate.tcl. Do not edit.
name s03_107919
workload thesis018
seed 107919
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin B output Y side {A 1}}
refused {}
input_slew 1.04057e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
}
wire_capacitance 8.76899e-14
total_load 1.11257e-13
least_load 2.416e-14
max_capacitance 1.75393e-13
path_resistance 37.5565
driver_resistance 8170.36
