// Case thesis018/s03_2192247_light_fast, written by study/generate.tcl. Do not edit.
module case_s03_2192247_light_fast (in);
    input in;
    wire net;
    sky130_fd_sc_hd__inv_4 driver (.A(in), .Y(net));
    sky130_fd_sc_hd__inv_4 sink1 (.A(net), .Y());
    sky130_fd_sc_hd__nand2_1 sink2 (.A(net), .B(1'b0), .Y());
    sky130_fd_sc_hd__inv_8 sink3 (.A(net), .Y());
endmodule
