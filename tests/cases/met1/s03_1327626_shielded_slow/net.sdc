# Case met1/s03_1327626_shielded_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.817153 [get_ports in]
