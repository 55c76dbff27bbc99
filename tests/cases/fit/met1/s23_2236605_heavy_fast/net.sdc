# Case met1/s23_2236605_heavy_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0117813 [get_ports in]
