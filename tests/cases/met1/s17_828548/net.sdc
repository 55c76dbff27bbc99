# Case met1/s17_828548, written by study/generate.tcl. Do not edit.
set_input_transition 0.023341 [get_ports in]
