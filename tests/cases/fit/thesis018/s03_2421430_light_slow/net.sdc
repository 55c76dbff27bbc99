# Case thesis018/s03_2421430_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.430832 [get_ports in]
