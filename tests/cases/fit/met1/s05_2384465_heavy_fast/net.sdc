# Case met1/s05_2384465_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0149509 [get_ports in]
