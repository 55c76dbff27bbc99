# Case thesis018/s10_290056, written by study/generate.tcl. Do not edit.
set_input_transition 0.700686 [get_ports in]
