# Case thesis018/s03_2118317_light_fast, written by study/generate.tcl. Do not edit.
name s03_2118317_light_fast
workload thesis018
seed 2118317
sinks 3
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 4.46646e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
}
wire_capacitance 9.16914e-15
total_load 3.05448e-14
least_load 2.19682e-14
max_capacitance 3.54111e-13
path_resistance 4.0744
driver_resistance 4083.34
