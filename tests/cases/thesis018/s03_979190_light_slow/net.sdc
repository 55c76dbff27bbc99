# Case thesis018/s03_979190_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.507548 [get_ports in]
