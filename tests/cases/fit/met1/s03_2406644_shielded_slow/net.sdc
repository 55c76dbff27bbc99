# Case met1/s03_2406644_shielded_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.320154 [get_ports in]
