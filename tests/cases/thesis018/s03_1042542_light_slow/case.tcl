# Case thesis018/s03_1042542_light_slow, written by study/generate.tcl. Do not edit.
name s03_1042542_light_slow
workload thesis018
seed 1042542
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin B output Y side {A 1}}
refused {}
input_slew 4.08505e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
}
wire_capacitance 4.69877e-15
total_load 1.75389e-14
least_load 1.34327e-14
max_capacitance 1.75393e-13
path_resistance 2.48584
driver_resistance 8170.36
