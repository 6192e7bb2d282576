// ----------------------------------------------------------------------------
// no_recrem.v    Timing checks without recovery and removal
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gums_dffr_1 (CLK, D, RESET_B, Q);
    input  CLK;
    input  D;
    input  RESET_B;
    output Q;
    reg    notifier;

    specify
        $setuphold (posedge CLK, posedge D, 0.0340000, -0.0200000, notifier);
        $width (negedge RESET_B, 0.3556667, 0, notifier);
    endspecify
endmodule
