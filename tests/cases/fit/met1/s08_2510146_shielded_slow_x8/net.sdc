# Case met1/s08_2510146_shielded_slow_x8, written by study/generate.tcl. Do not edit.
set_input_transition 0.813935 [get_ports in]
