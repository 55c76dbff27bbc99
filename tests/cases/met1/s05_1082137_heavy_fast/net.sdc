# Case met1/s05_1082137_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.033278 [get_ports in]
