# Case met1/s13_733520, written by study/generate.tcl. Do not edit.
set_input_transition 0.12017 [get_ports in]
