# Case met1/s09_630573, written by study/generate.tcl. Do not edit.
set_input_transition 0.047554 [get_ports in]
