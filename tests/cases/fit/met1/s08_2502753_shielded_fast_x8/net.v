// Case met1/s08_2502753_shielded_fast_x8, written by study/generate.tcl. Do not edit.
module case_s08_2502753_shielded_fast_x8 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_4 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__nand2_1 sink1 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink4 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink5 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink7 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink8 (.A(net), .Y());
endmodule
