# Case met1/s12_1161327_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.678947 [get_ports in]
