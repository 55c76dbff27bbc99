# Case thesis018/s07_218785, written by study/generate.tcl. Do not edit.
set_input_transition 0.123723 [get_ports in]
