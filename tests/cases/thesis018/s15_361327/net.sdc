# Case thesis018/s15_361327, written by study/generate.tcl. Do not edit.
set_input_transition 0.0848874 [get_ports in]
