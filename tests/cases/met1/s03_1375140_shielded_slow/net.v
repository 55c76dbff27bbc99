// Case met1/s03_1375140_shielded_slow, written by study/generate.tcl. Do not edit.
module case_s03_1375140_shielded_slow (in);
    input in;
    wire net;
    sky130_fd_sc_hd__a21oi_1 driver (.B1(in), .Y(net), .A1(1'b0), .A2(1'b0));
    sky130_fd_sc_hd__a21oi_1 sink1 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink3 (.A(net), .Y());
endmodule
