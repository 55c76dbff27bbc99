# Case met1/s10_2310535_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0325839 [get_ports in]
