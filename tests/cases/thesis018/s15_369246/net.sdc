# Case thesis018/s15_369246, written by study/generate.tcl. Do not edit.
set_input_transition 0.325992 [get_ports in]
