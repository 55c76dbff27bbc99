# Case met1/s12_2096138_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 1.30064 [get_ports in]
