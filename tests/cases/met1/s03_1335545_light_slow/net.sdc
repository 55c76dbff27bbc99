# Case met1/s03_1335545_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.795277 [get_ports in]
