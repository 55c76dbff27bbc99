# Case thesis018/s07_2066566_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 1.17978 [get_ports in]
