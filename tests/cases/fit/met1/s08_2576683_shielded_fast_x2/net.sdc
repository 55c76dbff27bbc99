# Case met1/s08_2576683_shielded_fast_x2, written by study/generate.tcl. Do not edit.
set_input_transition 0.0163727 [get_ports in]
