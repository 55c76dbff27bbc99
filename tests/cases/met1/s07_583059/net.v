// Case met1/s07_583059, written by study/generate.tcl. Do not edit.
module case_s07_583059 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__a21oi_1 driver (.A1(in), .Y(net), .A2(1'b1), .B1(1'b0));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink4 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink6 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink7 (.A(net), .Y());
endmodule
