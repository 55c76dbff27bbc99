# Case met1/s18_844386, written by study/generate.tcl. Do not edit.
set_input_transition 0.0374454 [get_ports in]
