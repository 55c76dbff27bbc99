# Case thesis018/s07_210866, written by study/generate.tcl. Do not edit.
set_input_transition 0.156614 [get_ports in]
