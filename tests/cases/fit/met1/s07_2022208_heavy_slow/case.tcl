# Case met1/s07_2022208_heavy_slow, written by study/generate.tcl. Do not edit.
name s07_2022208_heavy_slow
workload met1
seed 2022208
sinks 7
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {}
input_slew 8.03507e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink4 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink6 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink7 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 7.3356e-14
total_load 9.25893e-14
least_load 2.04197e-14
max_capacitance 1.769e-13
path_resistance 369.699
driver_resistance 8166.64
