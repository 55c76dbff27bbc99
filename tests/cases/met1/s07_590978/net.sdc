# Case met1/s07_590978, written by study/generate.tcl. Do not edit.
set_input_transition 0.042924 [get_ports in]
