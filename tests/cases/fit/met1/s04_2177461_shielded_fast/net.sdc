# Case met1/s04_2177461_shielded_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0115992 [get_ports in]
