# Case met1/s12_717682, written by study/generate.tcl. Do not edit.
set_input_transition 0.0436621 [get_ports in]
