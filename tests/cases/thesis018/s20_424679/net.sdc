# Case thesis018/s20_424679, written by study/generate.tcl. Do not edit.
set_input_transition 0.260984 [get_ports in]
