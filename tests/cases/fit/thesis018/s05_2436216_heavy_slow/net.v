// Case thesis018/s05_2436216_heavy_slow, written by study/generate.tcl. Do not edit.
module case_s05_2436216_heavy_slow (in);
    input in;
    wire net;
    sky130_fd_sc_hd__a21oi_1 driver (.A1(in), .Y(net), .A2(1'b1), .B1(1'b0));
    sky130_fd_sc_hd__nand2_1 sink1 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink5 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
endmodule
