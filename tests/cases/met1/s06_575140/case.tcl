# Case met1/s06_575140, written by study/generate.tcl. Do not edit.
name s06_575140
workload met1
seed 575140
sinks 6
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 3.91084e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink6 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
}
wire_capacitance 2.25987e-13
total_load 2.47298e-13
least_load 2.23282e-14
max_capacitance 3.54111e-13
path_resistance 1077.16
driver_resistance 4083.34
