# Case met1/s03_1375140_shielded_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.694374 [get_ports in]
