// sky130_fd_sc_hd__a21oi_1: function and one delay for each arc
// Written by char/characterise.tcl from the project's ngspice runs. Do not edit.
// The delays to Y are the cell_rise and cell_fall entries of jetra_sky130_tt_025C_1v80 at
// input_net_transition 0.122474 and total_output_net_capacitance 0.00652403, in the
// library's units, the middle point of the starting grid on each axis.

`timescale 1ns / 1fs

module sky130_fd_sc_hd__a21oi_1 (A1, A2, B1, Y);
    input A1;
    input A2;
    input B1;
    output Y;

    assign Y = (!((A1 && A2) || B1));

    specify
        (A1 => Y) = (0.1629040000, 0.1043740000);
        (A2 => Y) = (0.1814160000, 0.1047780000);
        (B1 => Y) = (0.1599720000, 0.0726616000);
    endspecify
endmodule
