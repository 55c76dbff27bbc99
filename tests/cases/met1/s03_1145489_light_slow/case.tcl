# Case met1/s03_1145489_light_slow, written by study/generate.tcl. Do not edit.
name s03_1145489_light_slow
workload met1
seed 1145489
sinks 3
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 2.87074e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
}
wire_capacitance 1.58228e-14
total_load 2.22009e-14
least_load 6.88664e-15
max_capacitance 3.54111e-13
path_resistance 66.0698
driver_resistance 4083.34
