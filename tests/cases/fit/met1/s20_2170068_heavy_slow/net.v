// Case met1/s20_2170068_heavy_slow, written by study/generate.tcl. Do not edit.
module case_s20_2170068_heavy_slow (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_4 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__a21oi_1 sink1 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink7 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink10 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink11 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink13 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink15 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink16 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink17 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink18 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink19 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink20 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
endmodule
