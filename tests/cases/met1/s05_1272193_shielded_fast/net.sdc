# Case met1/s05_1272193_shielded_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0400952 [get_ports in]
