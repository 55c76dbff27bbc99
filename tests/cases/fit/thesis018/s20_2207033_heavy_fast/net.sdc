# Case thesis018/s20_2207033_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0106852 [get_ports in]
