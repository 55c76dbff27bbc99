# Case met1/s05_2258784_shielded_slow, written by study/generate.tcl. Do not edit.
name s05_2258784_shielded_slow
workload met1
seed 2258784
sinks 5
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 8.03692e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink4 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink5 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
}
wire_capacitance 1.86911e-14
total_load 3.36546e-14
least_load 1.58109e-14
max_capacitance 1.41742e-12
path_resistance 105.905
driver_resistance 1020.82
band shielded
shielded_sink sink1
falling_resistance 353.017
target_path_resistance 105.905
limited_by_max_capacitance 0
