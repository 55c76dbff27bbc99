# Case met1/s10_1303869_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 1.28127 [get_ports in]
