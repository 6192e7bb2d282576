// ----------------------------------------------------------------------------
// picoseconds.v    Timing checks in ps with positive limits
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module gums_dffr_1 (CLK, D, RESET_B, Q);
    input  CLK;
    input  D;
    input  RESET_B;
    output Q;
    reg    notifier;

    specify
        $setuphold(posedge CLK, D, 40, 25, notifier);
        $recrem(posedge RESET_B, posedge CLK, 150, 80, notifier);
    endspecify
endmodule
