# Case thesis018/s05_1090056_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.440352 [get_ports in]
