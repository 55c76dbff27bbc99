// Case thesis018/s20_400922, written by study/generate.tcl. Do not edit.
module case_s20_400922 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_2 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_8 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink5 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink7 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink8 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink9 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink11 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink13 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink14 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink15 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink16 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink17 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink18 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink19 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink20 (.A(net), .Y());
endmodule
