# Case met1/s03_488031, written by study/generate.tcl. Do not edit.
set_input_transition 0.0318336 [get_ports in]
