# Case thesis018/s23_2280963_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0185231 [get_ports in]
