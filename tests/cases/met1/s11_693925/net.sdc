# Case met1/s11_693925, written by study/generate.tcl. Do not edit.
set_input_transition 0.0622999 [get_ports in]
