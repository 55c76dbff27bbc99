# Case thesis018/s03_1153408_light_fast, written by study/generate.tcl. Do not edit.
name s03_1153408_light_fast
workload thesis018
seed 1153408
sinks 3
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 5.25828e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
}
wire_capacitance 1.64131e-15
total_load 1.44666e-14
least_load 1.34178e-14
max_capacitance 3.54111e-13
path_resistance 0.919277
driver_resistance 4083.34
