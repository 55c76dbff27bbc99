# Case thesis018/s03_123757, written by study/generate.tcl. Do not edit.
name s03_123757
workload thesis018
seed 123757
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin B output Y side {A 1}}
refused {}
input_slew 1.65519e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 2.44379e-14
total_load 3.29932e-14
least_load 9.14781e-15
max_capacitance 1.75393e-13
path_resistance 12.886
driver_resistance 8170.36
