// Case thesis018/s12_329651, written by study/generate.tcl. Do not edit.
module case_s12_329651 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__nand2_1 driver (.B(in), .Y(net), .A(1'b1));
    sky130_fd_sc_hd__nand2_1 sink1 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink2 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink3 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__inv_8 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink8 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink9 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink10 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink12 (.B(net), .A(1'b0), .Y());
endmodule
