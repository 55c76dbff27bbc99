# Case met1/s05_2391858_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.302649 [get_ports in]
