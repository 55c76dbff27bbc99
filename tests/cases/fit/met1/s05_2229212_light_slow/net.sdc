# Case met1/s05_2229212_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.572212 [get_ports in]
