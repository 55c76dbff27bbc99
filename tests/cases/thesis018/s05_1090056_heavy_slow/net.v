// Case thesis018/s05_1090056_heavy_slow, written by study/generate.tcl. Do not edit.
module case_s05_1090056_heavy_slow (in);
    input in;
    wire net;
    sky130_fd_sc_hd__a21oi_1 driver (.B1(in), .Y(net), .A1(1'b0), .A2(1'b0));
    sky130_fd_sc_hd__nand2_1 sink1 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink5 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
endmodule
