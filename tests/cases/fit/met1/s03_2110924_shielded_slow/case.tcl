# Case met1/s03_2110924_shielded_slow, written by study/generate.tcl. Do not edit.
name s03_2110924_shielded_slow
workload met1
seed 2110924
sinks 3
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 3.61398e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 2.49795e-13
total_load 2.77613e-13
least_load 2.83266e-14
max_capacitance 3.54111e-13
path_resistance 1583.67
driver_resistance 4083.34
band shielded
shielded_sink sink2
falling_resistance 1444.65
target_path_resistance 433.396
limited_by_max_capacitance 0
