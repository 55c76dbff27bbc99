# Case met1/s17_820629, written by study/generate.tcl. Do not edit.
set_input_transition 0.0163184 [get_ports in]
