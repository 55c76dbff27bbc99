# Case thesis018/s23_480112, written by study/generate.tcl. Do not edit.
set_input_transition 0.0413338 [get_ports in]
