# Case thesis018/s12_2140496_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.613071 [get_ports in]
