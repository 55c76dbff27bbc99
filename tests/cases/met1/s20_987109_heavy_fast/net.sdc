# Case met1/s20_987109_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0240465 [get_ports in]
