# Input transition of the RC segments, unused by their step runs.
set_input_transition 0.1 [get_ports in]
