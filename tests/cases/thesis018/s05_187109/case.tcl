# Case thesis018/s05_187109, written by study/generate.tcl. Do not edit.
name s05_187109
workload thesis018
seed 187109
sinks 5
driver {cell sky130_fd_sc_hd__inv_4 pin A output Y side {}}
refused {}
input_slew 1.06017e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink2 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink3 cell sky130_fd_sc_hd__nand2_1 pin B rise 2.10807e-15 fall 2.07502e-15}
    {instance sink4 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink5 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
}
wire_capacitance 7.39473e-14
total_load 9.10187e-14
least_load 1.80589e-14
max_capacitance 7.08844e-13
path_resistance 24.2688
driver_resistance 2041.68
