# Case met1/s08_2613648_shielded_slow_x5, written by study/generate.tcl. Do not edit.
set_input_transition 0.406371 [get_ports in]
