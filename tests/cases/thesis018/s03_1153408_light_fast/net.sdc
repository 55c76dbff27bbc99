# Case thesis018/s03_1153408_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0525828 [get_ports in]
