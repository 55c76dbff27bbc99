# Case met1/s03_2029601_shielded_fast, written by study/generate.tcl. Do not edit.
name s03_2029601_shielded_fast
workload met1
seed 2029601
sinks 3
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
refused {}
input_slew 4.63182e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink3 cell sky130_fd_sc_hd__a21oi_1 pin A1 rise 2.11211e-15 fall 2.12761e-15}
}
wire_capacitance 8.84826e-14
total_load 1.0775e-13
least_load 1.97762e-14
max_capacitance 1.769e-13
path_resistance 905.115
driver_resistance 8166.64
band shielded
shielded_sink sink3
falling_resistance 3017.05
target_path_resistance 905.114
limited_by_max_capacitance 0
