// Case met1/s22_939414, written by study/generate.tcl. Do not edit.
module case_s22_939414 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_1 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_8 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink8 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink9 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink12 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink13 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink14 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink15 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink16 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink17 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink18 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink19 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink20 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink21 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink22 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
endmodule
