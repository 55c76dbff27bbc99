// Case thesis018/s05_187109, written by study/generate.tcl. Do not edit.
module case_s05_187109 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_4 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__a21oi_1 sink1 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink3 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink4 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink5 (.A(net), .Y());
endmodule
