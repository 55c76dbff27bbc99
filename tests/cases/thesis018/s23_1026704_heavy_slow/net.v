// Case thesis018/s23_1026704_heavy_slow, written by study/generate.tcl. Do not edit.
module case_s23_1026704_heavy_slow (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_8 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_8 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink6 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink9 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink11 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink12 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink13 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink15 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink16 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink17 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink18 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink19 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink20 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink21 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink22 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink23 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
endmodule
