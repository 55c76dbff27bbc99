# Case met1/s20_899819, written by study/generate.tcl. Do not edit.
set_input_transition 0.0889854 [get_ports in]
