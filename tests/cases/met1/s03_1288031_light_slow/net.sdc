# Case met1/s03_1288031_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.935897 [get_ports in]
