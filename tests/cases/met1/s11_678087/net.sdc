# Case met1/s11_678087, written by study/generate.tcl. Do not edit.
set_input_transition 0.246658 [get_ports in]
