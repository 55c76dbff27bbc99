# Case thesis018/s10_1058380_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 1.269 [get_ports in]
