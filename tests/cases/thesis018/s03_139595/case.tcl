# Case thesis018/s03_139595, written by study/generate.tcl. Do not edit.
name s03_139595
workload thesis018
seed 139595
sinks 3
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 2.63282e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
}
wire_capacitance 8.39209e-15
total_load 2.12323e-14
least_load 1.34327e-14
max_capacitance 1.41742e-12
path_resistance 4.06944
driver_resistance 1020.82
