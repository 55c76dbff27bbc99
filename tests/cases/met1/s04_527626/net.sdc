# Case met1/s04_527626, written by study/generate.tcl. Do not edit.
set_input_transition 0.294499 [get_ports in]
