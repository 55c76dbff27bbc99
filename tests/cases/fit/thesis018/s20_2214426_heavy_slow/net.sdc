# Case thesis018/s20_2214426_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.506819 [get_ports in]
