# Case met1/s08_2524932_shielded_slow_x10, written by study/generate.tcl. Do not edit.
set_input_transition 0.283793 [get_ports in]
