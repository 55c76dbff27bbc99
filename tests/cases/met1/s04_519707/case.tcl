# Case met1/s04_519707, written by study/generate.tcl. Do not edit.
name s04_519707
workload met1
seed 519707
sinks 4
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 4.1887e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 9.16028e-14
total_load 1.15091e-13
least_load 2.41661e-14
max_capacitance 1.41742e-12
path_resistance 378.708
driver_resistance 1020.82
