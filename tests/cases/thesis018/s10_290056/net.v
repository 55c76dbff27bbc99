// Case thesis018/s10_290056, written by study/generate.tcl. Do not edit.
module case_s10_290056 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__a21oi_1 driver (.A2(in), .Y(net), .A1(1'b1), .B1(1'b0));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink6 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink7 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink8 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink10 (.A(net), .Y());
endmodule
