# Case thesis018/s05_1248436_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0137919 [get_ports in]
