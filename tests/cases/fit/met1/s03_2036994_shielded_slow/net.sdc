# Case met1/s03_2036994_shielded_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.858665 [get_ports in]
