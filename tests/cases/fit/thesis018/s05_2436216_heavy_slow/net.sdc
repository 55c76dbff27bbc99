# Case thesis018/s05_2436216_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 1.16123 [get_ports in]
