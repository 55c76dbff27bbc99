# Case met1/s05_2251391_shielded_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0397026 [get_ports in]
