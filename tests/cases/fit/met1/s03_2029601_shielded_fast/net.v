// Case met1/s03_2029601_shielded_fast, written by study/generate.tcl. Do not edit.
module case_s03_2029601_shielded_fast (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_1 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
endmodule
