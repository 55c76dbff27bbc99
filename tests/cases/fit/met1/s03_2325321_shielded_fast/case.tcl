# Case met1/s03_2325321_shielded_fast, written by study/generate.tcl. Do not edit.
name s03_2325321_shielded_fast
workload met1
seed 2325321
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin B output Y side {A 1}}
refused {}
input_slew 4.10322e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 1.68668e-13
total_load 1.74997e-13
least_load 6.83707e-15
max_capacitance 1.75393e-13
path_resistance 1545.05
driver_resistance 8170.36
band shielded
shielded_sink sink2
falling_resistance 5150.15
target_path_resistance 1545.05
limited_by_max_capacitance 0
