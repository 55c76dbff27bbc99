// Case thesis018/s23_480112, written by study/generate.tcl. Do not edit.
module case_s23_480112 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_4 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__a21oi_1 sink1 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink4 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink5 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink6 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink10 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink13 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink14 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink15 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink16 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink17 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink18 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink19 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink20 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink21 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink22 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink23 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
endmodule
