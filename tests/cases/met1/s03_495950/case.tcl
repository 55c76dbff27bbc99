# Case met1/s03_495950, written by study/generate.tcl. Do not edit.
name s03_495950
workload met1
seed 495950
sinks 3
driver {cell sky130_fd_sc_hd__a21oi_1 pin B1 output Y side {A1 0 A2 0}}
refused {}
input_slew 4.91721e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
}
wire_capacitance 2.16322e-14
total_load 3.02026e-14
least_load 9.07884e-15
max_capacitance 8.5126e-14
path_resistance 112.316
driver_resistance 16458.5
