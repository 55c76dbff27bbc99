# Case met1/s08_2495360_shielded_slow_x5, written by study/generate.tcl. Do not edit.
set_input_transition 0.439355 [get_ports in]
