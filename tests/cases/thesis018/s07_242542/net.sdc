# Case thesis018/s07_242542, written by study/generate.tcl. Do not edit.
set_input_transition 0.0609965 [get_ports in]
