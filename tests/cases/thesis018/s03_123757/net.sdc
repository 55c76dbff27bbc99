# Case thesis018/s03_123757, written by study/generate.tcl. Do not edit.
set_input_transition 0.0165519 [get_ports in]
