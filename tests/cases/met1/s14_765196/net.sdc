# Case met1/s14_765196, written by study/generate.tcl. Do not edit.
set_input_transition 0.224904 [get_ports in]
