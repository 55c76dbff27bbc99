# Case thesis018/s23_472193, written by study/generate.tcl. Do not edit.
set_input_transition 0.0243561 [get_ports in]
