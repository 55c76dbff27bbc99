// Case met1/s03_939595_light_fast, written by study/generate.tcl. Do not edit.
module case_s03_939595_light_fast (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_2 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink3 (.A(net), .Y());
endmodule
