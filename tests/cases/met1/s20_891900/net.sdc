# Case met1/s20_891900, written by study/generate.tcl. Do not edit.
set_input_transition 0.0471869 [get_ports in]
