# Case met1/s03_1097975_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.637302 [get_ports in]
