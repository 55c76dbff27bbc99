# Case met1/s03_1034623_light_fast, written by study/generate.tcl. Do not edit.
name s03_1034623_light_fast
workload met1
seed 1034623
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin A output Y side {B 1}}
refused {}
input_slew 1.48681e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
}
wire_capacitance 6.11146e-15
total_load 1.25046e-14
least_load 6.90155e-15
max_capacitance 1.75393e-13
path_resistance 28.9434
driver_resistance 8170.36
