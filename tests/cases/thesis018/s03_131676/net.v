// Case thesis018/s03_131676, written by study/generate.tcl. Do not edit.
module case_s03_131676 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_8 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_8 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink3 (.A(net), .Y());
endmodule
