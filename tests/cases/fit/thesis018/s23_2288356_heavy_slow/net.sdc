# Case thesis018/s23_2288356_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.323153 [get_ports in]
