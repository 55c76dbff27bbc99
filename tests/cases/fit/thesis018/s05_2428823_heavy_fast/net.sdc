# Case thesis018/s05_2428823_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0107966 [get_ports in]
