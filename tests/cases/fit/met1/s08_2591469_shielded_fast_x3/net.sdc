# Case met1/s08_2591469_shielded_fast_x3, written by study/generate.tcl. Do not edit.
set_input_transition 0.0303316 [get_ports in]
