# Case met1/s05_551383, written by study/generate.tcl. Do not edit.
set_input_transition 0.11657 [get_ports in]
