# Case met1/s08_2517539_shielded_fast_x10, written by study/generate.tcl. Do not edit.
set_input_transition 0.0392418 [get_ports in]
