# Case met1/s08_622654, written by study/generate.tcl. Do not edit.
set_input_transition 0.304449 [get_ports in]
