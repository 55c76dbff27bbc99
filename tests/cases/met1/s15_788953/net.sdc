# Case met1/s15_788953, written by study/generate.tcl. Do not edit.
set_input_transition 1.04524 [get_ports in]
