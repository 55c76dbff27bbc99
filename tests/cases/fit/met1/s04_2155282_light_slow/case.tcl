# Case met1/s04_2155282_light_slow, written by study/generate.tcl. Do not edit.
name s04_2155282_light_slow
workload met1
seed 2155282
sinks 4
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 1.0616e-09
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 3.68402e-14
total_load 6.03734e-14
least_load 2.42112e-14
max_capacitance 7.08844e-13
path_resistance 157.956
driver_resistance 2041.68
