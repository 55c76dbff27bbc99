# Case met1/s03_503869, written by study/generate.tcl. Do not edit.
set_input_transition 0.0506361 [get_ports in]
