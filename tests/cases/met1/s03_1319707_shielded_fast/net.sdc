# Case met1/s03_1319707_shielded_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0297413 [get_ports in]
