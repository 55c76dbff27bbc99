# Case thesis018/s23_1026704_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 1.33706 [get_ports in]
