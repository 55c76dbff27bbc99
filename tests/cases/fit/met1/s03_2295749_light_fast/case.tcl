# Case met1/s03_2295749_light_fast, written by study/generate.tcl. Do not edit.
name s03_2295749_light_fast
workload met1
seed 2295749
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin A output Y side {B 1}}
refused {}
input_slew 4.15325e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 4.02351e-15
total_load 1.25442e-14
least_load 9.02915e-15
max_capacitance 1.75393e-13
path_resistance 29.4712
driver_resistance 8170.36
