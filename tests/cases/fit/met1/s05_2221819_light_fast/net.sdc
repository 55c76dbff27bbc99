# Case met1/s05_2221819_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0282675 [get_ports in]
