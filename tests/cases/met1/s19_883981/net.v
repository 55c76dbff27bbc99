// Case met1/s19_883981, written by study/generate.tcl. Do not edit.
module case_s19_883981 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.A(in), .Y(net), .B(1'b1));
    sky130_fd_sc_hd__a21oi_1 sink1 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink5 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink6 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink7 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink9 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink10 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink12 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink13 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink15 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink16 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink17 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink18 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink19 (.A(net), .Y());
endmodule
