# Case met1/s21_915657, written by study/generate.tcl. Do not edit.
set_input_transition 0.242661 [get_ports in]
