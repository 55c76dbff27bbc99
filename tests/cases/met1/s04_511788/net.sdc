# Case met1/s04_511788, written by study/generate.tcl. Do not edit.
set_input_transition 0.595763 [get_ports in]
