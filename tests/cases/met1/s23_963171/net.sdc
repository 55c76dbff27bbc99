# Case met1/s23_963171, written by study/generate.tcl. Do not edit.
set_input_transition 0.983683 [get_ports in]
