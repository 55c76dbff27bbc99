# Case met1/s03_1367221_shielded_fast, written by study/generate.tcl. Do not edit.
set_input_transition 0.0252726 [get_ports in]
