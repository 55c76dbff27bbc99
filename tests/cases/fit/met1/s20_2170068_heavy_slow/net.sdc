# Case met1/s20_2170068_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.636093 [get_ports in]
