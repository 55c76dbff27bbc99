# Case met1/s03_2029601_shielded_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0463182 [get_ports in]
