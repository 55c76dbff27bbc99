// Case met1/s14_765196, written by study/generate.tcl. Do not edit.
module case_s14_765196 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_4 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_2 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink5 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink7 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink8 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink10 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink13 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink14 (.B(net), .A(1'b0), .Y());
endmodule
