# Case thesis018/s03_2044387_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0301973 [get_ports in]
