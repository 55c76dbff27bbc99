# Case thesis018/s07_931676_heavy_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.367692 [get_ports in]
