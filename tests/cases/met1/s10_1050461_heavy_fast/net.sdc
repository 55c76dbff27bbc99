# Case met1/s10_1050461_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0292016 [get_ports in]
