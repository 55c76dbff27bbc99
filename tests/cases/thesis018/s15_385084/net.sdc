# Case thesis018/s15_385084, written by study/generate.tcl. Do not edit.
set_input_transition 0.0320512 [get_ports in]
