# Case met1/s22_939414, written by study/generate.tcl. Do not edit.
set_input_transition 0.0388148 [get_ports in]
