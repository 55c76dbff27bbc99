# Case thesis018/s20_393003, written by study/generate.tcl. Do not edit.
set_input_transition 0.0532406 [get_ports in]
