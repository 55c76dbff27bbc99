// Case met1/s15_781034, written by study/generate.tcl. Do not edit.
module case_s15_781034 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_4 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__nand2_1 sink1 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink5 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink6 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink8 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink9 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink11 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink13 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink15 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
endmodule
