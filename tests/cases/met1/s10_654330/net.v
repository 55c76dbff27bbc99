// Case met1/s10_654330, written by study/generate.tcl. Do not edit.
module case_s10_654330 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.B(in), .Y(net), .A(1'b1));
    sky130_fd_sc_hd__inv_2 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink3 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink4 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink5 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink6 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink7 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink9 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink10 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
endmodule
