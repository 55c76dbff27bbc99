# Case met1/s04_527626, written by study/generate.tcl. Do not edit.
name s04_527626
workload met1
seed 527626
sinks 4
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 2.94499e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 8.21966e-14
total_load 9.06723e-14
least_load 9.15369e-15
max_capacitance 1.41742e-12
path_resistance 390.813
driver_resistance 1020.82
