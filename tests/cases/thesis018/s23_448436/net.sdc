# Case thesis018/s23_448436, written by study/generate.tcl. Do not edit.
set_input_transition 0.0631337 [get_ports in]
