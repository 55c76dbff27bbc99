# Case met1/s04_971271_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0326181 [get_ports in]
