# Case met1/s08_614735, written by study/generate.tcl. Do not edit.
set_input_transition 0.0834715 [get_ports in]
