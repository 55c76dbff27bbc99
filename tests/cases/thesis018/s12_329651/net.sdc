# Case thesis018/s12_329651, written by study/generate.tcl. Do not edit.
set_input_transition 0.0270277 [get_ports in]
