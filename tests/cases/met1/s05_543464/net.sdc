# Case met1/s05_543464, written by study/generate.tcl. Do not edit.
set_input_transition 0.0203606 [get_ports in]
