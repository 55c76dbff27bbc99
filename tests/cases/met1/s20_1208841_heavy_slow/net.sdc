# Case met1/s20_1208841_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.288211 [get_ports in]
