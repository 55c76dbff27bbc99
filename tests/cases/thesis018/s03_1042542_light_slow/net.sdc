# Case thesis018/s03_1042542_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.408505 [get_ports in]
