# Case thesis018/s05_195028, written by study/generate.tcl. Do not edit.
name s05_195028
workload thesis018
seed 195028
sinks 5
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {}
input_slew 6.06975e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 1.32028e-14
total_load 2.81663e-14
least_load 1.5951e-14
max_capacitance 1.769e-13
path_resistance 5.25025
driver_resistance 8166.64
