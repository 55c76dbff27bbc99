# Case met1/s08_2643220_shielded_slow_x10, written by study/generate.tcl. Do not edit.
set_input_transition 1.39467 [get_ports in]
