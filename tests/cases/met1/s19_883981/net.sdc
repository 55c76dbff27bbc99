# Case met1/s19_883981, written by study/generate.tcl. Do not edit.
set_input_transition 0.0224873 [get_ports in]
