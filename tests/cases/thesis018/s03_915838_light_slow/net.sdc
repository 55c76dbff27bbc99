# Case thesis018/s03_915838_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.630603 [get_ports in]
