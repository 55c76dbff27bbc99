# Case thesis018/s12_297975, written by study/generate.tcl. Do not edit.
set_input_transition 0.0800415 [get_ports in]
