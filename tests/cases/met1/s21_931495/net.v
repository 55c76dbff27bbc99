// Case met1/s21_931495, written by study/generate.tcl. Do not edit.
module case_s21_931495 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.B(in), .Y(net), .A(1'b1));
    sky130_fd_sc_hd__a21oi_1 sink1 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink6 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink9 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink11 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink13 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink15 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink16 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink17 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink18 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink19 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink20 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink21 (.A(net), .Y());
endmodule
