# Case met1/s04_2184854_shielded_slow, written by study/generate.tcl. Do not edit.
set_input_transition 1.17558 [get_ports in]
