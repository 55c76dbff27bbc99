# Case thesis018/s20_408841, written by study/generate.tcl. Do not edit.
set_input_transition 0.0155694 [get_ports in]
