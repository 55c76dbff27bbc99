# Case thesis018/s10_2362286_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.293812 [get_ports in]
