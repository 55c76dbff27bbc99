// Case met1/s17_820629, written by study/generate.tcl. Do not edit.
module case_s17_820629 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_1 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__a21oi_1 sink1 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink3 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink10 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink13 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink15 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink16 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink17 (.A(net), .Y());
endmodule
