# Case met1/s10_662249, written by study/generate.tcl. Do not edit.
set_input_transition 0.0565081 [get_ports in]
