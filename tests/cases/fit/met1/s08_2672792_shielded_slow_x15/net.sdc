# Case met1/s08_2672792_shielded_slow_x15, written by study/generate.tcl. Do not edit.
set_input_transition 0.900861 [get_ports in]
