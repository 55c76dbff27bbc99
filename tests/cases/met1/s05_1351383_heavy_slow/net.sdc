# Case met1/s05_1351383_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.461759 [get_ports in]
