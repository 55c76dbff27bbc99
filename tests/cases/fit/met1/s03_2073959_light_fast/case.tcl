# Case met1/s03_2073959_light_fast, written by study/generate.tcl. Do not edit.
name s03_2073959_light_fast
workload met1
seed 2073959
sinks 3
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 1.97322e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
}
wire_capacitance 3.81145e-15
total_load 1.02047e-14
least_load 6.90173e-15
max_capacitance 3.54111e-13
path_resistance 23.0432
driver_resistance 4083.34
