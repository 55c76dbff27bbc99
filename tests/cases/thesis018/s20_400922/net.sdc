# Case thesis018/s20_400922, written by study/generate.tcl. Do not edit.
set_input_transition 0.100402 [get_ports in]
