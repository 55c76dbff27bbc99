# Case met1/s12_2088745_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0171512 [get_ports in]
