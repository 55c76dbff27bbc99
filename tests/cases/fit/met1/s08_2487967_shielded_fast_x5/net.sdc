# Case met1/s08_2487967_shielded_fast_x5, written by study/generate.tcl. Do not edit.
set_input_transition 0.011434 [get_ports in]
