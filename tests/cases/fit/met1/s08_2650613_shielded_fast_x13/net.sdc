# Case met1/s08_2650613_shielded_fast_x13, written by study/generate.tcl. Do not edit.
set_input_transition 0.0126552 [get_ports in]
