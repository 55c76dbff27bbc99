# Case thesis018/s10_266299, written by study/generate.tcl. Do not edit.
set_input_transition 0.134344 [get_ports in]
