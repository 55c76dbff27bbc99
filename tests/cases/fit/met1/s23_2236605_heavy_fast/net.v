// Case met1/s23_2236605_heavy_fast, written by study/generate.tcl. Do not edit.
module case_s23_2236605_heavy_fast (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_8 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_1 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink3 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink4 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink5 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink6 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink7 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink8 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__a21oi_1 sink9 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__nand2_1 sink10 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_4 sink11 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink12 (.A(net), .Y());
    sky130_fd_sc_hd__inv_2 sink13 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink14 (.B(net), .A(1'b0), .Y());
    sky130_fd_sc_hd__inv_1 sink15 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink16 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink17 (.A2(net), .A1(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink18 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink19 (.A1(net), .A2(1'b0), .B1(1'b0), .Y());
    sky130_fd_sc_hd__inv_2 sink20 (.A(net), .Y());
    sky130_fd_sc_hd__inv_4 sink21 (.A(net), .Y());
    sky130_fd_sc_hd__inv_1 sink22 (.A(net), .Y());
    sky130_fd_sc_hd__a21oi_1 sink23 (.B1(net), .A1(1'b0), .A2(1'b0), .Y());
endmodule
