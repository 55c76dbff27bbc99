# Case met1/s23_1018785_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0125407 [get_ports in]
