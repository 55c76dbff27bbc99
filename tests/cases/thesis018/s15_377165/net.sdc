# Case thesis018/s15_377165, written by study/generate.tcl. Do not edit.
set_input_transition 1.2519 [get_ports in]
