// Case thesis018/s23_464274, written by study/generate.tcl. Do not edit.
module case_s23_464274 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_2 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__nand2_1 sink1 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink4 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink6 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink8 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink9 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink11 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink12 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink13 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink14 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink15 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink16 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink17 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink18 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink19 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink20 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink21 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink22 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink23 (.A(net), .B(1'b0), .Y());
endmodule
