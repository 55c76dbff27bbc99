// Case met1/s10_1303869_heavy_slow, written by study/generate.tcl. Do not edit.
module case_s10_1303869_heavy_slow (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.A(in), .Y(net), .B(1'b1));
    sky130_fd_sc_hd__inv_1 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink4 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink7 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink8 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink10 (.A(net), .B(1'b0), .Y());
endmodule
