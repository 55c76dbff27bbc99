# Case met1/s03_907919_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0133921 [get_ports in]
