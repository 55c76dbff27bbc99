// Case met1/s08_614735, written by study/generate.tcl. Do not edit.
module case_s08_614735 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_4 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__a21oi_1 sink1 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink4 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink5 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink6 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink7 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink8 (.A(net), .Y());
endmodule
