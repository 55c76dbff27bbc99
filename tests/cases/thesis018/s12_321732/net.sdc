# Case thesis018/s12_321732, written by study/generate.tcl. Do not edit.
set_input_transition 0.124082 [get_ports in]
