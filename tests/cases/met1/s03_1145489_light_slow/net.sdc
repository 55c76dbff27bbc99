# Case met1/s03_1145489_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.287074 [get_ports in]
