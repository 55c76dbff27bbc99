// Case met1/s03_2110924_shielded_slow, written by study/generate.tcl. Do not edit.
module case_s03_2110924_shielded_slow (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_2 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink3 (.B(net), .A(1'b0), .Y());
endmodule
