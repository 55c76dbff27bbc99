# Case met1/s03_1034623_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0148681 [get_ports in]
