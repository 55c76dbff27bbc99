# Case met1/s08_2458395_shielded_fast_x2, written by study/generate.tcl. Do not edit.
set_input_transition 0.0177016 [get_ports in]
