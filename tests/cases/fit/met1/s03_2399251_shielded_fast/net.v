// Case met1/s03_2399251_shielded_fast, written by study/generate.tcl. Do not edit.
module case_s03_2399251_shielded_fast (in);
    input in;
    wire net;
    sky130_fd_sc_hd__a21oi_1 driver (.A2(in), .Y(net), .A1(1'b1), .B1(1'b0));
    sky130_fd_sc_hd__inv_2 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
endmodule
