# Case met1/s20_2162675_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0134106 [get_ports in]
