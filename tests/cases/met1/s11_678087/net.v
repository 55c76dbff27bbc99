// Case met1/s11_678087, written by study/generate.tcl. Do not edit.
module case_s11_678087 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.B(in), .Y(net), .A(1'b1));
    sky130_fd_sc_hd__inv_1 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink4 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink10 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink11 (.A(net), .B(1'b0), .Y());
endmodule
