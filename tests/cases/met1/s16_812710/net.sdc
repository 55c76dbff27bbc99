# Case met1/s16_812710, written by study/generate.tcl. Do not edit.
set_input_transition 0.0591826 [get_ports in]
