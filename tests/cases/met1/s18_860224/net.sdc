# Case met1/s18_860224, written by study/generate.tcl. Do not edit.
set_input_transition 0.0637587 [get_ports in]
