# Case met1/s03_1129651_shielded_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0107358 [get_ports in]
