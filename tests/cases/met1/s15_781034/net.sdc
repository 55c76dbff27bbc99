# Case met1/s15_781034, written by study/generate.tcl. Do not edit.
set_input_transition 0.272178 [get_ports in]
