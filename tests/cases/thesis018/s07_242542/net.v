// Case thesis018/s07_242542, written by study/generate.tcl. Do not edit.
module case_s07_242542 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__a21oi_1 driver (.A1(in), .Y(net), .A2(1'b1), .B1(1'b0));
    sky130_fd_sc_hd__inv_8 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink5 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink7 (.A(net), .Y());
endmodule
