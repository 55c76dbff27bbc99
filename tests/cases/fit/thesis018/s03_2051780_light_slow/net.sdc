# Case thesis018/s03_2051780_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.370263 [get_ports in]
