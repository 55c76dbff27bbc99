# Case thesis018/s12_313813, written by study/generate.tcl. Do not edit.
set_input_transition 0.569649 [get_ports in]
