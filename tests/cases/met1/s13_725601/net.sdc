# Case met1/s13_725601, written by study/generate.tcl. Do not edit.
set_input_transition 0.278893 [get_ports in]
