# Case thesis018/s10_2354893_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0512731 [get_ports in]
