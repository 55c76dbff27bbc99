# Case met1/s04_1224679_shielded_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0331392 [get_ports in]
