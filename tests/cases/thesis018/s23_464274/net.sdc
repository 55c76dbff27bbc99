# Case thesis018/s23_464274, written by study/generate.tcl. Do not edit.
set_input_transition 0.944539 [get_ports in]
