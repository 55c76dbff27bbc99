# Case thesis018/s03_2125710_light_slow, written by study/generate.tcl. Do not edit.
name s03_2125710_light_slow
workload thesis018
seed 2125710
sinks 3
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 8.2801e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 2.21136e-14
total_load 3.27617e-14
least_load 1.12406e-14
max_capacitance 3.54111e-13
path_resistance 9.47037
driver_resistance 4083.34
