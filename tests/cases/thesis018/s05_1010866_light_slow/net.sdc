# Case thesis018/s05_1010866_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 1.07946 [get_ports in]
