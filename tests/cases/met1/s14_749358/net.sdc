# Case met1/s14_749358, written by study/generate.tcl. Do not edit.
set_input_transition 0.329348 [get_ports in]
