# Case met1/s08_2532325_shielded_fast_x13, written by study/generate.tcl. Do not edit.
set_input_transition 0.0136823 [get_ports in]
