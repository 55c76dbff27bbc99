# Case met1/s22_947333, written by study/generate.tcl. Do not edit.
set_input_transition 0.0110351 [get_ports in]
