# Case met1/s16_804791, written by study/generate.tcl. Do not edit.
set_input_transition 0.0116907 [get_ports in]
