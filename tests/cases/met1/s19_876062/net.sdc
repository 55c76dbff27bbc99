# Case met1/s19_876062, written by study/generate.tcl. Do not edit.
set_input_transition 0.0132189 [get_ports in]
