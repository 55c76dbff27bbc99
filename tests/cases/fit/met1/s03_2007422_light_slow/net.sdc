# Case met1/s03_2007422_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.658835 [get_ports in]
