# Case met1/s06_559302, written by study/generate.tcl. Do not edit.
set_input_transition 0.2084 [get_ports in]
