# Case met1/s05_535545, written by study/generate.tcl. Do not edit.
set_input_transition 0.533439 [get_ports in]
