# Case met1/s05_1002947_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0153532 [get_ports in]
