# Case thesis018/s20_432598, written by study/generate.tcl. Do not edit.
set_input_transition 1.26978 [get_ports in]
