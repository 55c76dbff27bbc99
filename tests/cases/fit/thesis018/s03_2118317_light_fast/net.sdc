# Case thesis018/s03_2118317_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0446646 [get_ports in]
