# Case met1/s08_2569290_shielded_slow_x1, written by study/generate.tcl. Do not edit.
set_input_transition 0.339596 [get_ports in]
