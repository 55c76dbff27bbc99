# Case met1/s15_773115, written by study/generate.tcl. Do not edit.
set_input_transition 0.0708743 [get_ports in]
