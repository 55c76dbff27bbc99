# Case thesis018/s03_2051780_light_slow, written by study/generate.tcl. Do not edit.
name s03_2051780_light_slow
workload thesis018
seed 2051780
sinks 3
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {}
input_slew 3.70263e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 4.30652e-15
total_load 1.27776e-14
least_load 9.06361e-15
max_capacitance 1.769e-13
path_resistance 1.38688
driver_resistance 8166.64
