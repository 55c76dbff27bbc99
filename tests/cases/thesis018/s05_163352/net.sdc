# Case thesis018/s05_163352, written by study/generate.tcl. Do not edit.
set_input_transition 0.084737 [get_ports in]
