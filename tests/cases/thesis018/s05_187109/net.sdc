# Case thesis018/s05_187109, written by study/generate.tcl. Do not edit.
set_input_transition 0.106017 [get_ports in]
