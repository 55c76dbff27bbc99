# Case thesis018/s10_258380, written by study/generate.tcl. Do not edit.
set_input_transition 0.411606 [get_ports in]
