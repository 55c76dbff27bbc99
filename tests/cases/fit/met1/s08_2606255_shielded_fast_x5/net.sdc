# Case met1/s08_2606255_shielded_fast_x5, written by study/generate.tcl. Do not edit.
set_input_transition 0.0105757 [get_ports in]
