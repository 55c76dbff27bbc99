// Case met1/s16_804791, written by study/generate.tcl. Do not edit.
module case_s16_804791 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_4 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_8 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink3 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink8 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink11 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink13 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink15 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink16 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
endmodule
