# Case met1/s08_606816, written by study/generate.tcl. Do not edit.
set_input_transition 0.0228856 [get_ports in]
