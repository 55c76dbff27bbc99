# Case met1/s12_955433_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0175064 [get_ports in]
