# Case met1/s08_2658006_shielded_slow_x13, written by study/generate.tcl. Do not edit.
set_input_transition 0.486277 [get_ports in]
