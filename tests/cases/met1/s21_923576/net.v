// Case met1/s21_923576, written by study/generate.tcl. Do not edit.
module case_s21_923576 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.B(in), .Y(net), .A(1'b1));
    sky130_fd_sc_hd__inv_2 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink5 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink8 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink9 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink11 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink12 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink13 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink14 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink15 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink16 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink17 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink18 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink19 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink20 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink21 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
endmodule
