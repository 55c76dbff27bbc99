# Case met1/s04_2184854_shielded_slow, written by study/generate.tcl. Do not edit.
name s04_2184854_shielded_slow
workload met1
seed 2184854
sinks 4
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 1.17558e-09
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 1.59533e-13
total_load 1.74397e-13
least_load 1.55422e-14
max_capacitance 7.08844e-13
path_resistance 777.175
driver_resistance 2041.68
band shielded
shielded_sink sink1
falling_resistance 719.928
target_path_resistance 215.978
limited_by_max_capacitance 0
