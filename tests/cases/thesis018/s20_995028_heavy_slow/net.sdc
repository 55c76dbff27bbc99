# Case thesis018/s20_995028_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.321827 [get_ports in]
