# Case met1/s03_2332714_shielded_slow, written by study/generate.tcl. Do not edit.
name s03_2332714_shielded_slow
workload met1
seed 2332714
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin A output Y side {B 1}}
refused {}
input_slew 7.60671e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 1.37825e-13
total_load 1.46361e-13
least_load 9.04405e-15
max_capacitance 1.75393e-13
path_resistance 1431.85
driver_resistance 8170.36
band shielded
shielded_sink sink3
falling_resistance 4772.85
target_path_resistance 1431.85
limited_by_max_capacitance 0
