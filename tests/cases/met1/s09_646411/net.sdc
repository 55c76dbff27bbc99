# Case met1/s09_646411, written by study/generate.tcl. Do not edit.
set_input_transition 0.0202025 [get_ports in]
