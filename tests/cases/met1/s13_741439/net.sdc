# Case met1/s13_741439, written by study/generate.tcl. Do not edit.
set_input_transition 0.0517787 [get_ports in]
