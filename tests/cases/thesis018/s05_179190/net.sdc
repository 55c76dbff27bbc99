# Case thesis018/s05_179190, written by study/generate.tcl. Do not edit.
set_input_transition 0.0185172 [get_ports in]
