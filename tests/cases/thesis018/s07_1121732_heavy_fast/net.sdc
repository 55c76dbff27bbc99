# Case thesis018/s07_1121732_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0236714 [get_ports in]
