# Case met1/s10_670168, written by study/generate.tcl. Do not edit.
set_input_transition 0.0184437 [get_ports in]
