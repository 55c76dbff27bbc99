# Case met1/s04_519707, written by study/generate.tcl. Do not edit.
set_input_transition 0.41887 [get_ports in]
