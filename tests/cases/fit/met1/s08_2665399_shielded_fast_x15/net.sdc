# Case met1/s08_2665399_shielded_fast_x15, written by study/generate.tcl. Do not edit.
set_input_transition 0.0234446 [get_ports in]
