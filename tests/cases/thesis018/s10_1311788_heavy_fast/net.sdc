# Case thesis018/s10_1311788_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0131484 [get_ports in]
