// ----------------------------------------------------------------------------
// gums_dffrs_1_tb.v    Set, reset and their release in the model
// ----------------------------------------------------------------------------
// The model is written by the test from a set-reset variant of the Liberty
// case in which reset wins (clear_preset_var1 L).

`timescale 1ns / 1ps

module gums_dffrs_1_tb;
    reg  CLK     = 1'b0;
    reg  D       = 1'b0;
    reg  RESET_B = 1'b1;
    reg  SET_B   = 1'b1;
    wire Q;
    integer errors = 0;

    gums_dffrs_1 dut (.CLK(CLK), .D(D), .RESET_B(RESET_B), .SET_B(SET_B), .Q(Q));

    task expect_q(input expected, input [8*40-1:0] step);
        if (Q !== expected) begin
            $display("FAIL: %0s: Q is %b, not %b", step, Q, expected);
            errors = errors + 1;
        end
    endtask

    initial begin
        // Set alone, then reset alone
        #5  SET_B = 1'b0;
        #1  expect_q(1'b1, "set");
        #1  SET_B = 1'b1;
        #1  expect_q(1'b1, "set released");
        #1  RESET_B = 1'b0;
        #1  expect_q(1'b0, "reset");

        // Both asserted: reset wins, and set takes over when reset is released
        #1  SET_B = 1'b0;
        #1  expect_q(1'b0, "both, reset first");
        #1  RESET_B = 1'b1;
        #1  expect_q(1'b1, "reset released under set");
        #1  RESET_B = 1'b0;
        #1  expect_q(1'b0, "reset under set");
        #1  SET_B = 1'b1;
        #1  expect_q(1'b0, "set released under reset");
        #1  RESET_B = 1'b1;

        // Clock edges capture D only when both are released
        #1  D = 1'b1;
        #1  CLK = 1'b1;
        #1  expect_q(1'b1, "capture of 1");
        #1  CLK = 1'b0; D = 1'b0; RESET_B = 1'b0;
        #1  CLK = 1'b1;
        #1  expect_q(1'b0, "edge under reset");

        if (errors == 0)
            $display("PASS");
        $finish;
    end
endmodule
