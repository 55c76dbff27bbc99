# Case met1/s03_2295749_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0415325 [get_ports in]
