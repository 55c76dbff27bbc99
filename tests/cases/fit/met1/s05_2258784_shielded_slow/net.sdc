# Case met1/s05_2258784_shielded_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.803692 [get_ports in]
