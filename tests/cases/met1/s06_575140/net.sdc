# Case met1/s06_575140, written by study/generate.tcl. Do not edit.
set_input_transition 0.0391084 [get_ports in]
