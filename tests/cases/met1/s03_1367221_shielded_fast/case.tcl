# Case met1/s03_1367221_shielded_fast, written by study/generate.tcl. Do not edit.
name s03_1367221_shielded_fast
workload met1
seed 1367221
sinks 3
driver {cell sky130_fd_sc_hd__a21oi_1 pin A2 output Y side {A1 1 B1 0}}
refused {}
input_slew 2.52726e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
}
wire_capacitance 7.22707e-14
total_load 8.5126e-14
least_load 1.33637e-14
max_capacitance 8.5126e-14
path_resistance 757.877
driver_resistance 16458.5
band shielded
shielded_sink sink3
falling_resistance 5162.27
target_path_resistance 1548.68
limited_by_max_capacitance 1
