# Case thesis018/s03_115838, written by study/generate.tcl. Do not edit.
name s03_115838
workload thesis018
seed 115838
sinks 3
driver {cell sky130_fd_sc_hd__nand2_1 pin B output Y side {A 1}}
refused {}
input_slew 1.60733e-10
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 2.14251e-15 fall 2.1425e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin A2 rise 2.07803e-15 fall 2.059e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_2 pin A rise 4.285e-15 fall 4.28502e-15}
}
wire_capacitance 4.55712e-14
total_load 5.40767e-14
least_load 9.09805e-15
max_capacitance 1.75393e-13
path_resistance 22.2505
driver_resistance 8170.36
