# Case met1/s08_614735, written by study/generate.tcl. Do not edit.
name s08_614735
workload met1
seed 614735
sinks 8
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 8.34715e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink5 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink6 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink7 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink8 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
}
wire_capacitance 8.98489e-15
total_load 3.88362e-14
least_load 3.12072e-14
max_capacitance 7.08844e-13
path_resistance 25.6641
driver_resistance 2041.68
