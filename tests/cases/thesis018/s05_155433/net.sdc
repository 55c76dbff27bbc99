# Case thesis018/s05_155433, written by study/generate.tcl. Do not edit.
set_input_transition 0.0148005 [get_ports in]
