# Case thesis018/s03_131676, written by study/generate.tcl. Do not edit.
set_input_transition 0.25567 [get_ports in]
