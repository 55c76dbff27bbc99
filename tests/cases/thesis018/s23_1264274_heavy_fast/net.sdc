# Case thesis018/s23_1264274_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0380019 [get_ports in]
