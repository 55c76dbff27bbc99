# Case met1/s07_583059, written by study/generate.tcl. Do not edit.
set_input_transition 0.0543353 [get_ports in]
