// Case met1/s03_2000029_light_fast, written by study/generate.tcl. Do not edit.
module case_s03_2000029_light_fast (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_1 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__a21oi_1 sink1 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink2 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink3 (.B(net), .A(1'b0), .Y());
endmodule
