# Case met1/s10_654330, written by study/generate.tcl. Do not edit.
set_input_transition 0.17313 [get_ports in]
