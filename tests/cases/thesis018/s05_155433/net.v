// Case thesis018/s05_155433, written by study/generate.tcl. Do not edit.
module case_s05_155433 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_2 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink4 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink5 (.A(net), .B(1'b0), .Y());
endmodule
