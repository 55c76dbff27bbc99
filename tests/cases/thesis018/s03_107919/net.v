// Case thesis018/s03_107919, written by study/generate.tcl. Do not edit.
module case_s03_107919 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.B(in), .Y(net), .A(1'b1));
    sky130_fd_sc_hd__inv_8 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink3 (.A(net), .Y());
endmodule
