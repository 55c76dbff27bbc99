# Case met1/s18_852305, written by study/generate.tcl. Do not edit.
set_input_transition 0.296776 [get_ports in]
