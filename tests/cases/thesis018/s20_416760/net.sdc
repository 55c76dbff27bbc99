# Case thesis018/s20_416760, written by study/generate.tcl. Do not edit.
set_input_transition 0.357054 [get_ports in]
