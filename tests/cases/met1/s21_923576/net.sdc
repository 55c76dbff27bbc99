# Case met1/s21_923576, written by study/generate.tcl. Do not edit.
set_input_transition 0.0871405 [get_ports in]
