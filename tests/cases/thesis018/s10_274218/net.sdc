# Case thesis018/s10_274218, written by study/generate.tcl. Do not edit.
set_input_transition 0.0438487 [get_ports in]
