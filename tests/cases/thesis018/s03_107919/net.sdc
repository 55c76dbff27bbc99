# Case thesis018/s03_107919, written by study/generate.tcl. Do not edit.
set_input_transition 0.0104057 [get_ports in]
