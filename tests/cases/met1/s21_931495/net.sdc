# Case met1/s21_931495, written by study/generate.tcl. Do not edit.
set_input_transition 0.0312925 [get_ports in]
