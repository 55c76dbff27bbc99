# Case thesis018/s03_947514_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.56574 [get_ports in]
