# Case thesis018/s07_2059173_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0391987 [get_ports in]
