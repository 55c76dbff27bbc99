# Case met1/s07_2014815_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0266968 [get_ports in]
