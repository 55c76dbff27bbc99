// sky130_fd_sc_hd__nand2_1: function and one delay for each arc
// Written by char/characterise.tcl from the project's ngspice runs. Do not edit.
// The delays to Y are the cell_rise and cell_fall entries of jetra_sky130_tt_025C_1v80 at
// input_net_transition 0.122474 and total_output_net_capacitance 0.00936464, in the
// library's units, the middle point of the starting grid on each axis.

`timescale 1ns / 1fs

module sky130_fd_sc_hd__nand2_1 (A, B, Y);
    input A;
    input B;
    output Y;

    assign Y = (!(A && B));

    specify
        (A => Y) = (0.1137800000, 0.1078940000);
        (B => Y) = (0.1221150000, 0.1084660000);
    endspecify
endmodule
