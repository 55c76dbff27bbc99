# Case thesis018/s07_226704, written by study/generate.tcl. Do not edit.
set_input_transition 0.097739 [get_ports in]
