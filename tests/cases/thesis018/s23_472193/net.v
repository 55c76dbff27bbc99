// Case thesis018/s23_472193, written by study/generate.tcl. Do not edit.
module case_s23_472193 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_1 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink4 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink5 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink10 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink11 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink13 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink15 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink16 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink17 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink18 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink19 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink20 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink21 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink22 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink23 (.B(net), .A(1'b0), .Y());
endmodule
