# Case met1/s03_1177165_shielded_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0484717 [get_ports in]
