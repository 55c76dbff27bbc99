# Case met1/s06_567221, written by study/generate.tcl. Do not edit.
name s06_567221
workload met1
seed 567221
sinks 6
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 9.02783e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink6 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
}
wire_capacitance 8.70341e-14
total_load 1.08429e-13
least_load 2.24122e-14
max_capacitance 3.54111e-13
path_resistance 326.838
driver_resistance 4083.34
