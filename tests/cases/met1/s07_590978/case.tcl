# Case met1/s07_590978, written by study/generate.tcl. Do not edit.
name s07_590978
workload met1
seed 590978
sinks 7
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 4.2924e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink6 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink7 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 2.80981e-13
total_load 3.08818e-13
least_load 2.90241e-14
max_capacitance 3.54111e-13
path_resistance 839.606
driver_resistance 4083.34
