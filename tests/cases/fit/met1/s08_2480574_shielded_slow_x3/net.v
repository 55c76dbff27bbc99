// Case met1/s08_2480574_shielded_slow_x3, written by study/generate.tcl. Do not edit.
module case_s08_2480574_shielded_slow_x3 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_4 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_2 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink3 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink4 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink5 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink6 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink8 (.A(net), .Y());
endmodule
