# Case met1/s11_686006, written by study/generate.tcl. Do not edit.
set_input_transition 0.0101215 [get_ports in]
