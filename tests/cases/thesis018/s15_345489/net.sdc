# Case thesis018/s15_345489, written by study/generate.tcl. Do not edit.
set_input_transition 0.86339 [get_ports in]
