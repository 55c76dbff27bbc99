# Case met1/s08_2465788_shielded_slow_x2, written by study/generate.tcl. Do not edit.
set_input_transition 0.680188 [get_ports in]
