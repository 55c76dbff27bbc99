# Case met1/s12_701844, written by study/generate.tcl. Do not edit.
set_input_transition 0.920244 [get_ports in]
