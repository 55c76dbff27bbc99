# Case met1/s03_2325321_shielded_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0410322 [get_ports in]
