# Case met1/s03_2332714_shielded_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.760671 [get_ports in]
