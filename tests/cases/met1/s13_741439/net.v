// Case met1/s13_741439, written by study/generate.tcl. Do not edit.
module case_s13_741439 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_8 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink5 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink6 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink7 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink8 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink9 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink11 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink13 (.A(net), .Y());
endmodule
