// sky130_fd_sc_hd__inv_8: function and one delay for each arc
// Written by char/characterise.tcl from the project's ngspice runs. Do not edit.
// The delays to Y are the cell_rise and cell_fall entries of jetra_sky130_tt_025C_1v80 at
// input_net_transition 0.122474 and total_output_net_capacitance 0.0266216, in the
// library's units, the middle point of the starting grid on each axis.

`timescale 1ns / 1fs

module sky130_fd_sc_hd__inv_8 (A, Y);
    input A;
    output Y;

    assign Y = (!A);

    specify
        (A => Y) = (0.0694996000, 0.0495997000);
    endspecify
endmodule
