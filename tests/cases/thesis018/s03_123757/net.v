// Case thesis018/s03_123757, written by study/generate.tcl. Do not edit.
module case_s03_123757 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.B(in), .Y(net), .A(1'b1));
    sky130_fd_sc_hd__a21oi_1 sink1 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink3 (.A(net), .Y());
endmodule
