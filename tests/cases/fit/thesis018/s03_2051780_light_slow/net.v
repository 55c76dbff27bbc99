// Case thesis018/s03_2051780_light_slow, written by study/generate.tcl. Do not edit.
module case_s03_2051780_light_slow (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_1 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__nand2_1 sink1 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink3 (.A(net), .Y());
endmodule
