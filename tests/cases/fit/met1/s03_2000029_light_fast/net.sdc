# Case met1/s03_2000029_light_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0122358 [get_ports in]
