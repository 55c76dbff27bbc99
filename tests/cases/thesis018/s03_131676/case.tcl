# Case thesis018/s03_131676, written by study/generate.tcl. Do not edit.
name s03_131676
workload thesis018
seed 131676
sinks 3
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 2.5567e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 4.78852e-14
total_load 7.14527e-14
least_load 2.416e-14
max_capacitance 1.41742e-12
path_resistance 21.7687
driver_resistance 1020.82
