// Case met1/s18_852305, written by study/generate.tcl. Do not edit.
module case_s18_852305 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.B(in), .Y(net), .A(1'b1));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink7 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink8 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink10 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink12 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink13 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink14 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink15 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink16 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink17 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink18 (.A(net), .Y());
endmodule
