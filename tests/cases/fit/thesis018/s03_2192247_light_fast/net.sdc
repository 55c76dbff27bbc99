# Case thesis018/s03_2192247_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0187986 [get_ports in]
