# Case thesis018/s03_1295950_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0338367 [get_ports in]
