# Case met1/s03_2073959_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0197322 [get_ports in]
