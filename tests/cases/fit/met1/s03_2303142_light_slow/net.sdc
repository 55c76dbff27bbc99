# Case met1/s03_2303142_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.974472 [get_ports in]
