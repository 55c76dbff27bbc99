# Case met1/s05_1280112_shielded_slow, written by study/generate.tcl. Do not edit.
name s05_1280112_shielded_slow
workload met1
seed 1280112
sinks 5
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 5.30561e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
}
wire_capacitance 1.0474e-12
total_load 1.07952e-12
least_load 3.29703e-14
max_capacitance 1.41742e-12
path_resistance 4450.84
driver_resistance 1020.82
band shielded
shielded_sink sink1
falling_resistance 354.971
target_path_resistance 106.491
limited_by_max_capacitance 0
