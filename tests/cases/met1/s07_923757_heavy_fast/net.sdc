# Case met1/s07_923757_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.038683 [get_ports in]
