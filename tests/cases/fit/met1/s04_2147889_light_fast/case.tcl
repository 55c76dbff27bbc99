# Case met1/s04_2147889_light_fast, written by study/generate.tcl. Do not edit.
name s04_2147889_light_fast
workload met1
seed 2147889
sinks 4
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 1.04746e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 8.43576e-15
total_load 3.18699e-14
least_load 2.41121e-14
max_capacitance 7.08844e-13
path_resistance 33.5747
driver_resistance 2041.68
