// ----------------------------------------------------------------------------
// garbled.v    Recovery limit with a letter O in place of a zero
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
        $setuphold (posedge CLK, negedge D, 0.0660000, 0.0150000, notifier);
        $recrem (posedge RESET_B, posedge CLK, -0.31OOOOO, 0.3110000, notifier);
    endspecify
endmodule
