# Case met1/s03_1137570_shielded_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.29497 [get_ports in]
