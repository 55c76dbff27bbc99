# Case thesis018/s03_2192247_light_fast, written by study/generate.tcl. Do not edit.
name s03_2192247_light_fast
workload thesis018
seed 2192247
sinks 3
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 1.87986e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
}
wire_capacitance 3.57036e-15
total_load 3.14231e-14
least_load 2.84452e-14
max_capacitance 7.08844e-13
path_resistance 1.09402
driver_resistance 2041.68
