# Case thesis018/s03_147514, written by study/generate.tcl. Do not edit.
name s03_147514
workload thesis018
seed 147514
sinks 3
driver {cell sky130_fd_sc_hd__inv_8 pin A output Y side {}}
refused {}
input_slew 4.06682e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink3 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
}
wire_capacitance 1.05125e-12
total_load 1.07907e-12
least_load 2.84106e-14
max_capacitance 1.41742e-12
path_resistance 562.545
driver_resistance 1020.82
