# Case met1/s08_2480574_shielded_slow_x3, written by study/generate.tcl. Do not edit.
set_input_transition 1.2601 [get_ports in]
