# Case met1/s07_1113813_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.373554 [get_ports in]
