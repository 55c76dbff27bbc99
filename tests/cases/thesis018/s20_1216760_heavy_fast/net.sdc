# Case thesis018/s20_1216760_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.025715 [get_ports in]
