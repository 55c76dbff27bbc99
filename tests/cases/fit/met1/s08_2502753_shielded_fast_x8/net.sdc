# Case met1/s08_2502753_shielded_fast_x8, written by study/generate.tcl. Do not edit.
set_input_transition 0.0211824 [get_ports in]
