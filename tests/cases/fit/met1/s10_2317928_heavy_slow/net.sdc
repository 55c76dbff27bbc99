# Case met1/s10_2317928_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.992077 [get_ports in]
