# Case met1/s03_2103531_shielded_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0194946 [get_ports in]
