# Case met1/s17_836467, written by study/generate.tcl. Do not edit.
set_input_transition 0.0333857 [get_ports in]
