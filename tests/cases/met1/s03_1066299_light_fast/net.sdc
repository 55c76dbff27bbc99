# Case met1/s03_1066299_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0436085 [get_ports in]
