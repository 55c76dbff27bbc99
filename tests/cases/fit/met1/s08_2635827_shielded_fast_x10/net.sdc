# Case met1/s08_2635827_shielded_fast_x10, written by study/generate.tcl. Do not edit.
set_input_transition 0.0362958 [get_ports in]
