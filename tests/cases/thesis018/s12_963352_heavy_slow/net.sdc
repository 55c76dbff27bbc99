# Case thesis018/s12_963352_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.340282 [get_ports in]
