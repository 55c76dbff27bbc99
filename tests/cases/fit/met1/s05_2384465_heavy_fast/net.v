// Case met1/s05_2384465_heavy_fast, written by study/generate.tcl. Do not edit.
module case_s05_2384465_heavy_fast (in);
    input in;
    wire net;
    sky130_fd_sc_hd__a21oi_1 driver (.B1(in), .Y(net), .A1(1'b0), .A2(1'b0));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink4 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink5 (.A(net), .B(1'b0), .Y());
endmodule
