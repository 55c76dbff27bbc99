# Case met1/s03_1097975_light_slow, written by study/generate.tcl. Do not edit.
name s03_1097975_light_slow
workload met1
seed 1097975
sinks 3
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {receivers}
input_slew 6.37302e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 3.82241e-15
total_load 1.01705e-14
least_load 6.8566e-15
max_capacitance 1.769e-13
path_resistance 21.0977
driver_resistance 8166.64
