# Case met1/s03_495950, written by study/generate.tcl. Do not edit.
set_input_transition 0.491721 [get_ports in]
