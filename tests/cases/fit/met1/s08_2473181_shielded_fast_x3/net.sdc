# Case met1/s08_2473181_shielded_fast_x3, written by study/generate.tcl. Do not edit.
set_input_transition 0.0327935 [get_ports in]
