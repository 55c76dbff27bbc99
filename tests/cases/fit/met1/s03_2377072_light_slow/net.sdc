# Case met1/s03_2377072_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.826566 [get_ports in]
