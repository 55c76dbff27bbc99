# Case met1/s03_488031, written by study/generate.tcl. Do not edit.
name s03_488031
workload met1
seed 488031
sinks 3
driver {cell sky130_fd_sc_hd__a21oi_1 pin B1 output Y side {A1 0 A2 0}}
refused {}
input_slew 3.18336e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
}
wire_capacitance 3.41592e-14
total_load 4.05226e-14
least_load 6.87185e-15
max_capacitance 8.5126e-14
path_resistance 202.171
driver_resistance 16458.5
