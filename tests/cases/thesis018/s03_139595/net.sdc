# Case thesis018/s03_139595, written by study/generate.tcl. Do not edit.
set_input_transition 0.0263282 [get_ports in]
