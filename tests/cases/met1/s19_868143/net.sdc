# Case met1/s19_868143, written by study/generate.tcl. Do not edit.
set_input_transition 1.16559 [get_ports in]
