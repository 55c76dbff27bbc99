# Case thesis018/s05_1090056_heavy_slow, written by study/generate.tcl. Do not edit.
name s05_1090056_heavy_slow
workload thesis018
seed 1090056
sinks 5
driver {cell sky130_fd_sc_hd__a21oi_1 pin B1 output Y side {A1 0 A2 0}}
refused {}
input_slew 4.40352e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__nand2_1 pin A rise 2.14268e-15 fall 2.14245e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink4 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
    {instance sink5 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
}
wire_capacitance 3.97673e-14
total_load 6.11777e-14
least_load 2.23979e-14
max_capacitance 8.5126e-14
path_resistance 11.32
driver_resistance 16458.5
