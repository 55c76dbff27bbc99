# One RC segment from the driver pin, without a capacitor at the pin, for the ideal-source runs' hand calculation. Written for tests/reference.test.
name ideal_segment
workload met1
driver {cell sky130_fd_sc_hd__inv_1 pin A output Y side {}}
receivers {
    {instance sink1 cell sky130_fd_sc_hd__inv_1 pin A rise 4e-14 fall 2.5e-14}
}
