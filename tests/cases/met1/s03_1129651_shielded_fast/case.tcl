# Case met1/s03_1129651_shielded_fast, written by study/generate.tcl. Do not edit.
name s03_1129651_shielded_fast
workload met1
seed 1129651
sinks 3
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {}
input_slew 1.07358e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 1.09442e-13
total_load 1.22198e-13
least_load 1.32646e-14
max_capacitance 1.769e-13
path_resistance 914.102
driver_resistance 8166.64
band shielded
shielded_sink sink3
falling_resistance 3047.01
target_path_resistance 914.102
limited_by_max_capacitance 0
