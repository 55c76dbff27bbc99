# Case thesis018/s05_171271, written by study/generate.tcl. Do not edit.
set_input_transition 0.485143 [get_ports in]
