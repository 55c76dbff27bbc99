// Case thesis018/s23_448436, written by study/generate.tcl. Do not edit.
module case_s23_448436 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.B(in), .Y(net), .A(1'b1));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink6 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink8 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink9 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink12 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink13 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink15 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink16 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink17 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink18 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink19 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink20 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink21 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink22 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink23 (.A(net), .Y());
endmodule
