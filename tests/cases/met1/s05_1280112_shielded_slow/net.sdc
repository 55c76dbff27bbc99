# Case met1/s05_1280112_shielded_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.530561 [get_ports in]
