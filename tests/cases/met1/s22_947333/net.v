// Case met1/s22_947333, written by study/generate.tcl. Do not edit.
module case_s22_947333 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_2 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_1 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink4 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink6 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink7 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink8 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink12 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink13 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink14 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink15 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink16 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink17 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink18 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink19 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink20 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink21 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink22 (.A(net), .Y());
endmodule
