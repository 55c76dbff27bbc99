# Case met1/s03_2369679_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0264369 [get_ports in]
