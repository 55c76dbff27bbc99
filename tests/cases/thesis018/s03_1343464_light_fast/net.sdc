# Case thesis018/s03_1343464_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0167263 [get_ports in]
