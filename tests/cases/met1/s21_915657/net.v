// Case met1/s21_915657, written by study/generate.tcl. Do not edit.
module case_s21_915657 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_8 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__nand2_1 sink1 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink5 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink6 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink8 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink13 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink14 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink15 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink16 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink17 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink18 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink19 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink20 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink21 (.A(net), .Y());
endmodule
