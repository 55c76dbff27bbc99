# Case thesis018/s03_2340107_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0207778 [get_ports in]
