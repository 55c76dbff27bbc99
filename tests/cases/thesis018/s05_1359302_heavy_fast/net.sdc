# Case thesis018/s05_1359302_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0407347 [get_ports in]
