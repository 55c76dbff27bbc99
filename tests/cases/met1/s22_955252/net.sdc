# Case met1/s22_955252, written by study/generate.tcl. Do not edit.
set_input_transition 0.470593 [get_ports in]
