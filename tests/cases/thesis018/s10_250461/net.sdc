# Case thesis018/s10_250461, written by study/generate.tcl. Do not edit.
set_input_transition 1.26108 [get_ports in]
