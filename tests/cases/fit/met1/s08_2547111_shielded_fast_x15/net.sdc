# Case met1/s08_2547111_shielded_fast_x15, written by study/generate.tcl. Do not edit.
set_input_transition 0.0253475 [get_ports in]
