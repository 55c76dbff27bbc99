// Case met1/s13_725601, written by study/generate.tcl. Do not edit.
module case_s13_725601 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.B(in), .Y(net), .A(1'b1));
    sky130_fd_sc_hd__a21oi_1 sink1 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink6 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink7 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink10 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink13 (.B(net), .A(1'b0), .Y());
endmodule
