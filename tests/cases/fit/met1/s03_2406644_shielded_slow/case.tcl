# Case met1/s03_2406644_shielded_slow, written by study/generate.tcl. Do not edit.
name s03_2406644_shielded_slow
workload met1
seed 2406644
sinks 3
driver {cell sky130_fd_sc_hd__a21oi_1 pin B1 output Y side {A1 0 A2 0}}
refused {}
input_slew 3.20154e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 7.79954e-14
total_load 8.4354e-14
least_load 6.8671e-15
max_capacitance 8.5126e-14
path_resistance 787.873
driver_resistance 16458.5
band shielded
shielded_sink sink1
falling_resistance 2626.24
target_path_resistance 787.873
limited_by_max_capacitance 0
