# Case met1/s04_2147889_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0104746 [get_ports in]
