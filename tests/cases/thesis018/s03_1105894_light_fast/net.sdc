# Case thesis018/s03_1105894_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0116143 [get_ports in]
