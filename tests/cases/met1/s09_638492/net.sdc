# Case met1/s09_638492, written by study/generate.tcl. Do not edit.
set_input_transition 0.379614 [get_ports in]
