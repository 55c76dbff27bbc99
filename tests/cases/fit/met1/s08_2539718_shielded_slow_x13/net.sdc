# Case met1/s08_2539718_shielded_slow_x13, written by study/generate.tcl. Do not edit.
set_input_transition 0.525746 [get_ports in]
