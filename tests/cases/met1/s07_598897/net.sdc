# Case met1/s07_598897, written by study/generate.tcl. Do not edit.
set_input_transition 0.0339093 [get_ports in]
