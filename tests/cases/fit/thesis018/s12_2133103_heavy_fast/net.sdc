# Case thesis018/s12_2133103_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0429548 [get_ports in]
