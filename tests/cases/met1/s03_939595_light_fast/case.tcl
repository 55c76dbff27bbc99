# Case met1/s03_939595_light_fast, written by study/generate.tcl. Do not edit.
name s03_939595_light_fast
workload met1
seed 939595
sinks 3
driver {cell sky130_fd_sc_hd__inv_2 pin A output Y side {}}
refused {}
input_slew 2.05908e-11
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_4 pin A rise 8.56989e-15 fall 8.57006e-15}
    {instance sink2 cell sky130_fd_sc_hd__a21oi_1 pin B1 rise 2.14252e-15 fall 2.14247e-15}
    {instance sink3 cell sky130_fd_sc_hd__inv_8 pin A rise 1.71395e-14 fall 1.714e-14}
}
wire_capacitance 2.36078e-15
total_load 3.02134e-14
least_load 2.8361e-14
max_capacitance 3.54111e-13
path_resistance 17.9891
driver_resistance 4083.34
