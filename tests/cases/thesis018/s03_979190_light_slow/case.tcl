# Case thesis018/s03_979190_light_slow, written by study/generate.tcl. Do not edit.
name s03_979190_light_slow
workload thesis018
seed 979190
sinks 3
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 5.07548e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 2.6328e-15
total_load 1.11686e-14
least_load 9.12827e-15
max_capacitance 7.08844e-13
path_resistance 1.16916
driver_resistance 2041.68
