# Case met1/s23_971090, written by study/generate.tcl. Do not edit.
set_input_transition 0.0253655 [get_ports in]
