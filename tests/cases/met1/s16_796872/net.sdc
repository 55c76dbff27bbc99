# Case met1/s16_796872, written by study/generate.tcl. Do not edit.
set_input_transition 0.346398 [get_ports in]
