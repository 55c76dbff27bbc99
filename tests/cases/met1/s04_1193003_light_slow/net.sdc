# Case met1/s04_1193003_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 1.41759 [get_ports in]
