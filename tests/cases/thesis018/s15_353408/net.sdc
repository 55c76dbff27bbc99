# Case thesis018/s15_353408, written by study/generate.tcl. Do not edit.
set_input_transition 0.0221044 [get_ports in]
