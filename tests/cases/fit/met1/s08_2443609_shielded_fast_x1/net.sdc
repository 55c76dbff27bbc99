# Case met1/s08_2443609_shielded_fast_x1, written by study/generate.tcl. Do not edit.
set_input_transition 0.0507694 [get_ports in]
