# Case thesis018/s05_195028, written by study/generate.tcl. Do not edit.
set_input_transition 0.606975 [get_ports in]
