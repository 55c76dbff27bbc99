# Case thesis018/s12_1169246_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0165585 [get_ports in]
