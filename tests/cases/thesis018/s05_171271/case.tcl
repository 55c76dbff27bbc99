# Case thesis018/s05_171271, written by study/generate.tcl. Do not edit.
name s05_171271
workload thesis018
seed 171271
sinks 5
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 4.85143e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
}
wire_capacitance 4.14817e-13
total_load 4.46886e-13
least_load 3.30564e-14
max_capacitance 7.08844e-13
path_resistance 148.474
driver_resistance 2041.68
