# Input transition of the segment, whose ideal source takes tr = 0.1 ns / ln 4.
set_input_transition 0.1 [get_ports in]
