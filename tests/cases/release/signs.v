// ----------------------------------------------------------------------------
// signs.v    Timing checks with limits of both signs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gums_dffr_1 (CLK, D, RESET_B, Q);
    input  CLK;
    input  D;
    input  RESET_B;
    output Q;
    reg    notifier;
    wire   awake  = 1'b1;
    wire   enable = awake && RESET_B;

    // $recrem (posedge RESET_B, posedge CLK, 9.0, 9.0, notifier);
    /* $setuphold (posedge CLK, posedge D, 9.0, 9.0, notifier); */
    specify
        $setuphold (posedge CLK &&& enable, posedge D, 0.0500000, -0.0200000, notifier);
        $setuphold (posedge CLK &&& enable, negedge D, -0.0100000, 0.0300000, notifier);
        $recrem (posedge RESET_B, posedge CLK &&& awake, -0.2500000, 0.4000000, notifier);
        $width (posedge CLK &&& enable, 0.2000000, 0, notifier);
    endspecify
endmodule
