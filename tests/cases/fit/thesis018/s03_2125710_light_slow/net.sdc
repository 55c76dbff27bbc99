# Case thesis018/s03_2125710_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.82801 [get_ports in]
