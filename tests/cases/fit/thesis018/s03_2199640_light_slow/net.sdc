# Case thesis018/s03_2199640_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.348496 [get_ports in]
