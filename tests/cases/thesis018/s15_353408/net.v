// Case thesis018/s15_353408, written by study/generate.tcl. Do not edit.
module case_s15_353408 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_8 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__nand2_1 sink1 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink3 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink5 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink6 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink8 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink9 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink10 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink11 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink12 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink13 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink14 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink15 (.A(net), .Y());
endmodule
