// Case met1/s04_511788, written by study/generate.tcl. Do not edit.
module case_s04_511788 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.B(in), .Y(net), .A(1'b1));
    sky130_fd_sc_hd__nand2_1 sink1 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink3 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink4 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
endmodule
