# Case thesis018/s23_456355, written by study/generate.tcl. Do not edit.
set_input_transition 0.244197 [get_ports in]
