# Case thesis018/s03_2347500_light_slow, written by study/generate.tcl. Do not edit.
set_input_transition 0.328008 [get_ports in]
