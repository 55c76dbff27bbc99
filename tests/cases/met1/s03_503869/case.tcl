# Case met1/s03_503869, written by study/generate.tcl. Do not edit.
name s03_503869
workload met1
seed 503869
sinks 3
driver {cell sky130_fd_sc_hd__a21oi_1 pin B1 output Y side {A1 0 A2 0}}
refused {}
input_slew 5.06361e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 1.10095e-14
total_load 1.73381e-14
least_load 6.83706e-15
max_capacitance 8.5126e-14
path_resistance 52.8358
driver_resistance 16458.5
