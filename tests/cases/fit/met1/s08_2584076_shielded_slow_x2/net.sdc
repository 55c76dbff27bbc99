# Case met1/s08_2584076_shielded_slow_x2, written by study/generate.tcl. Do not edit.
set_input_transition 0.629124 [get_ports in]
