# Case met1/s03_2081352_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.584951 [get_ports in]
