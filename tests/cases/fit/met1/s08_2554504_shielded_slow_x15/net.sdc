# Case met1/s08_2554504_shielded_slow_x15, written by study/generate.tcl. Do not edit.
set_input_transition 0.973981 [get_ports in]
