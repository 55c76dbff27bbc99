# Case met1/s06_567221, written by study/generate.tcl. Do not edit.
set_input_transition 0.0902783 [get_ports in]
