# Case met1/s04_1232598_shielded_slow, written by study/generate.tcl. Do not edit.
name s04_1232598_shielded_slow
workload met1
seed 1232598
sinks 4
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 8.43237e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 2.07556e-13
total_load 2.24597e-13
least_load 1.77191e-14
max_capacitance 7.08844e-13
path_resistance 1031.6
driver_resistance 2041.68
band shielded
shielded_sink sink2
falling_resistance 707.566
target_path_resistance 212.27
limited_by_max_capacitance 0
