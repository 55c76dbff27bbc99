// Case thesis018/s20_432598, written by study/generate.tcl. Do not edit.
module case_s20_432598 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_8 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__a21oi_1 sink1 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink7 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink11 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink12 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink13 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink15 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink16 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink17 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink18 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink19 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink20 (.B(net), .A(1'b0), .Y());
endmodule
