// Case thesis018/s23_2288356_heavy_slow, written by study/generate.tcl. Do not edit.
module case_s23_2288356_heavy_slow (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_8 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink5 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink6 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink11 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink12 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink13 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink15 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink16 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink17 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink18 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink19 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink20 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink21 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink22 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink23 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
endmodule
