# Case met1/s04_1232598_shielded_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.843237 [get_ports in]
