# Case met1/s23_979009, written by study/generate.tcl. Do not edit.
set_input_transition 0.0981121 [get_ports in]
