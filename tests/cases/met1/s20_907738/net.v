// Case met1/s20_907738, written by study/generate.tcl. Do not edit.
module case_s20_907738 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.A(in), .Y(net), .B(1'b1));
    sky130_fd_sc_hd__a21oi_1 sink1 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink5 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink11 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink12 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink13 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink15 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink16 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink17 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink18 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink19 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink20 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
endmodule
