// Case thesis018/s12_321732, written by study/generate.tcl. Do not edit.
module case_s12_321732 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__a21oi_1 driver (.A1(in), .Y(net), .A2(1'b1), .B1(1'b0));
    sky130_fd_sc_hd__a21oi_1 sink1 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink6 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink7 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink9 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink10 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink11 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink12 (.A(net), .Y());
endmodule
