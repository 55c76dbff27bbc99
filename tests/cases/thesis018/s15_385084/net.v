// Case thesis018/s15_385084, written by study/generate.tcl. Do not edit.
module case_s15_385084 (in);
    input in;
    wire net;
    sky130_fd_sc_hd__a21oi_1 driver (.A2(in), .Y(net), .A1(1'b1), .B1(1'b0));
    sky130_fd_sc_hd__inv_1 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink3 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink4 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink5 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink7 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink8 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink9 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink10 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink11 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink12 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink13 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink14 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink15 (.A(net), .Y());
endmodule
