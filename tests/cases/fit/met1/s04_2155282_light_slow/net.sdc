# Case met1/s04_2155282_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 1.0616 [get_ports in]
