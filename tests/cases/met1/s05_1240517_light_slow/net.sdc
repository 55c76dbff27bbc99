# Case met1/s05_1240517_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.830688 [get_ports in]
