// Case thesis018/s05_2428823_heavy_fast, written by study/generate.tcl. Do not edit.
module case_s05_2428823_heavy_fast (in);
    input in;
    wire net;
    sky130_fd_sc_hd__a21oi_1 driver (.B1(in), .Y(net), .A1(1'b0), .A2(1'b0));
    sky130_fd_sc_hd__inv_1 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink5 (.A(net), .Y());
endmodule
