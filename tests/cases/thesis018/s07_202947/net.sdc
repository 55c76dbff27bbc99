# Case thesis018/s07_202947, written by study/generate.tcl. Do not edit.
set_input_transition 0.19825 [get_ports in]
