# Case met1/s05_543464, written by study/generate.tcl. Do not edit.
name s05_543464
workload met1
seed 543464
sinks 5
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {}
input_slew 2.03606e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
}
wire_capacitance 1.74524e-14
total_load 4.94611e-14
least_load 3.2856e-14
max_capacitance 1.769e-13
path_resistance 59.0022
driver_resistance 8166.64
