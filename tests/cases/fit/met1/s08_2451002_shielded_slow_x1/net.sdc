# Case met1/s08_2451002_shielded_slow_x1, written by study/generate.tcl. Do not edit.
set_input_transition 0.367159 [get_ports in]
