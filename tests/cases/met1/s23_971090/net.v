// Case met1/s23_971090, written by study/generate.tcl. Do not edit.
module case_s23_971090 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_2 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_1 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink3 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink4 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink6 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink7 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink8 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink9 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink13 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink15 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink16 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink17 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink18 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink19 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink20 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink21 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink22 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink23 (.B(net), .A(1'b0), .Y());
endmodule
