# Case met1/s20_907738, written by study/generate.tcl. Do not edit.
set_input_transition 0.167809 [get_ports in]
