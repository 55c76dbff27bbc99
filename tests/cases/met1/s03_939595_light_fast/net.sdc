# Case met1/s03_939595_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0205908 [get_ports in]
