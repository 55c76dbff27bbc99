# Three single RC segments from the driver pin, for the step runs' second source. Written for tests/reference.test.
name rc_segment
workload met1
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 5e-15 fall 5e-15}
    {instance sink2 cell sky130_fd_sc_hd__inv_1 pin A rise 5e-14 fall 5e-14}
    {instance sink3 cell sky130_fd_sc_hd__inv_1 pin A rise 1e-13 fall 1e-13}
}
