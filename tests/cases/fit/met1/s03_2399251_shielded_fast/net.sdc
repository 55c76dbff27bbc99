# Case met1/s03_2399251_shielded_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0172698 [get_ports in]
