# Case met1/s03_1185084_shielded_slow, written by study/generate.tcl. Do not edit.
set_input_transition 1.33178 [get_ports in]
