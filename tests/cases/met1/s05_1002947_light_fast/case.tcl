# Case met1/s05_1002947_light_fast, written by study/generate.tcl. Do not edit.
name s05_1002947_light_fast
workload met1
seed 1002947
sinks 5
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 1.53532e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink4 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink5 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
}
wire_capacitance 2.3372e-14
total_load 5.54948e-14
least_load 3.29703e-14
max_capacitance 1.41742e-12
path_resistance 73.682
driver_resistance 1020.82
