# Case met1/s08_2621041_shielded_fast_x8, written by study/generate.tcl. Do not edit.
set_input_transition 0.0195921 [get_ports in]
