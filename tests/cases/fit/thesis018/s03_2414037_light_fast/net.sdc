# Case thesis018/s03_2414037_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.028858 [get_ports in]
