# Case thesis018/s03_1200922_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0446821 [get_ports in]
