# Case thesis018/s12_305894, written by study/generate.tcl. Do not edit.
set_input_transition 0.0174347 [get_ports in]
