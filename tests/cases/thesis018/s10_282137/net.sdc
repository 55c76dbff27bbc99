# Case thesis018/s10_282137, written by study/generate.tcl. Do not edit.
set_input_transition 0.0143118 [get_ports in]
