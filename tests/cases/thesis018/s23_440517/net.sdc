# Case thesis018/s23_440517, written by study/generate.tcl. Do not edit.
set_input_transition 0.520288 [get_ports in]
