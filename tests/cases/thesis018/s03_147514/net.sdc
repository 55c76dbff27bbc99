# Case thesis018/s03_147514, written by study/generate.tcl. Do not edit.
set_input_transition 0.406682 [get_ports in]
