# Case met1/s14_757277, written by study/generate.tcl. Do not edit.
set_input_transition 0.272161 [get_ports in]
