# Case thesis018/s07_234623, written by study/generate.tcl. Do not edit.
set_input_transition 0.0772122 [get_ports in]
