# Case thesis018/s03_915838_light_slow, written by study/generate.tcl. Do not edit.
name s03_915838_light_slow
workload thesis018
seed 915838
sinks 3
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {}
input_slew 6.30603e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 9.853e-16
total_load 1.59829e-14
least_load 1.55901e-14
max_capacitance 1.769e-13
path_resistance 0.292987
driver_resistance 8166.64
