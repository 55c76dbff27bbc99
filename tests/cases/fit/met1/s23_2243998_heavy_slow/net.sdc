# Case met1/s23_2243998_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 1.09207 [get_ports in]
