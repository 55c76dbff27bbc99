# Case met1/s12_709763, written by study/generate.tcl. Do not edit.
set_input_transition 0.200449 [get_ports in]
