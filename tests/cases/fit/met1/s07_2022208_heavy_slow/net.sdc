# Case met1/s07_2022208_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.803507 [get_ports in]
