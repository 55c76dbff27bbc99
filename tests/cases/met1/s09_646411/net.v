// Case met1/s09_646411, written by study/generate.tcl. Do not edit.
module case_s09_646411 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__a21oi_1 driver (.A2(in), .Y(net), .A1(1'b1), .B1(1'b0));
    sky130_fd_sc_hd__nand2_1 sink1 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink3 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink4 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink5 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink7 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink8 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink9 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
endmodule
