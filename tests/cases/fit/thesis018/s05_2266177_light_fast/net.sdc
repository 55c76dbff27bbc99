# Case thesis018/s05_2266177_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0204128 [get_ports in]
