// Case thesis018/s20_2214426_heavy_slow, written by study/generate.tcl. Do not edit.
module case_s20_2214426_heavy_slow (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_4 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__a21oi_1 sink1 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink4 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink5 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink6 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink7 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink8 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink10 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink13 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink14 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink15 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink16 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink17 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink18 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink19 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink20 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
endmodule
