# Case met1/s05_551383, written by study/generate.tcl. Do not edit.
name s05_551383
workload met1
seed 551383
sinks 5
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 1.1657e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
}
wire_capacitance 5.2355e-15
total_load 3.08017e-14
least_load 2.64136e-14
max_capacitance 1.41742e-12
path_resistance 21.7354
driver_resistance 1020.82
