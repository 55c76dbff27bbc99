// Case met1/s03_1367221_shielded_fast, written by study/generate.tcl. Do not edit.
module case_s03_1367221_shielded_fast (in);
    input in;
    wire net;
    sky130_fd_sc_hd__a21oi_1 driver (.A2(in), .Y(net), .A1(1'b1), .B1(1'b0));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink3 (.A(net), .Y());
endmodule
