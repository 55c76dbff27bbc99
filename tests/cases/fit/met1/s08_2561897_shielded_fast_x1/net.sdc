# Case met1/s08_2561897_shielded_fast_x1, written by study/generate.tcl. Do not edit.
set_input_transition 0.046958 [get_ports in]
