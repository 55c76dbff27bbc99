# Case thesis018/s03_1200922_light_fast, written by study/generate.tcl. Do not edit.
name s03_1200922_light_fast
workload thesis018
seed 1200922
sinks 3
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 4.46821e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
}
wire_capacitance 6.1815e-15
total_load 1.25746e-14
least_load 6.98558e-15
max_capacitance 7.08844e-13
path_resistance 3.19876
driver_resistance 2041.68
