# Case thesis018/s03_115838, written by study/generate.tcl. Do not edit.
set_input_transition 0.160733 [get_ports in]
