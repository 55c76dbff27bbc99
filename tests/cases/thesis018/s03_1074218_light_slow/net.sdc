# Case thesis018/s03_1074218_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.986443 [get_ports in]
