# Case met1/s03_2110924_shielded_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.361398 [get_ports in]
