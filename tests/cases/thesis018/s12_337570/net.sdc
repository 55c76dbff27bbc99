# Case thesis018/s12_337570, written by study/generate.tcl. Do not edit.
set_input_transition 0.883081 [get_ports in]
