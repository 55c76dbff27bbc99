# Case met1/s04_1224679_shielded_fast, written by study/generate.tcl. Do not edit.
name s04_1224679_shielded_fast
workload met1
seed 1224679
sinks 4
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 3.31392e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink4 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
}
wire_capacitance 6.78344e-14
total_load 7.84481e-14
least_load 1.12916e-14
max_capacitance 7.08844e-13
path_resistance 227.131
driver_resistance 2041.68
band shielded
shielded_sink sink1
falling_resistance 757.102
target_path_resistance 227.13
limited_by_max_capacitance 0
