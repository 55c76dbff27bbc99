# Case thesis018/s05_2273570_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.413213 [get_ports in]
