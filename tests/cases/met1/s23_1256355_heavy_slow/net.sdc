# Case met1/s23_1256355_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.284073 [get_ports in]
