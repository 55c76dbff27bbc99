# Case met1/s08_2598862_shielded_slow_x3, written by study/generate.tcl. Do not edit.
set_input_transition 1.1655 [get_ports in]
