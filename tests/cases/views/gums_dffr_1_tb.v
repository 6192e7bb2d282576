// ----------------------------------------------------------------------------
// gums_dffr_1_tb.v    Capture and reset of the gums_dffr_1 model
// ----------------------------------------------------------------------------
// With CHECK_DELAYS defined (and iverilog -gspecify), the time from each edge
// to the change of Q is compared with RISE, FALL and RESET, in ns, which the
// test gives read from the Liberty case.

`timescale 1ns / 1ps

module gums_dffr_1_tb;
    reg  CLK     = 1'b0;
    reg  D       = 1'b1;
    reg  RESET_B = 1'b0;
    wire Q;
    integer errors = 0;
    realtime edge_time = 0.0;
    realtime change_time = 0.0;

`ifdef USE_POWER_PINS
    reg  VPWR = 1'b1;
    gums_dffr_1 dut (.CLK(CLK), .D(D), .RESET_B(RESET_B), .VGND(1'b0), .VNB(1'b0),
                     .VPB(1'b1), .VPWR(VPWR), .Q(Q));
`else
    gums_dffr_1 dut (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));
`endif

    always @(Q)
        change_time = $realtime;

    task expect_q(input expected, input [8*40-1:0] step);
        if (Q !== expected) begin
            $display("FAIL: %0s: Q is %b, not %b", step, Q, expected);
            errors = errors + 1;
        end
    endtask

`ifdef CHECK_DELAYS
    localparam CHECK = 1;
`else
    localparam CHECK = 0;
`endif

    // Delay from the last edge to the last change of Q, within the 1 ps step
    task expect_delay(input real expected, input [8*40-1:0] step);
        if (CHECK && (change_time - edge_time < expected - 0.001
                      || change_time - edge_time > expected + 0.001)) begin
            $display("FAIL: %0s: Q changed %0.4f ns after the edge, not %0.4f",
                     step, change_time - edge_time, expected);
            errors = errors + 1;
        end
    endtask

    initial begin
        // Reset holds Q low against a clock edge with D high
        #5  expect_q(1'b0, "reset at start");
        #5  CLK = 1'b1; edge_time = $realtime;
        #1  expect_q(1'b0, "edge during reset");
        #1  CLK = 1'b0;
        #3  RESET_B = 1'b1;
        #1  expect_q(1'b0, "reset released");

        // Capture of 1 and 0 on rising edges only
        #4  CLK = 1'b1; edge_time = $realtime;
        #1  expect_q(1'b1, "capture of 1");
            expect_delay(`RISE, "CLK to Q rising");
        #4  CLK = 1'b0; D = 1'b0;
        #1  expect_q(1'b1, "falling edge");
        #4  CLK = 1'b1; edge_time = $realtime;
        #1  expect_q(1'b0, "capture of 0");
            expect_delay(`FALL, "CLK to Q falling");
        #2  D = 1'b1;
        #2  CLK = 1'b0;
        #5  CLK = 1'b1; edge_time = $realtime;
        #1  expect_q(1'b1, "capture of 1 again");

        // Reset while CLK is high, and its release changes nothing
        #1  RESET_B = 1'b0; edge_time = $realtime;
        #1  expect_q(1'b0, "reset with CLK high");
            expect_delay(`RESET, "RESET_B to Q falling");
        #1  RESET_B = 1'b1;
        #1  expect_q(1'b0, "release with CLK high");
        #2  CLK = 1'b0;
        #5  CLK = 1'b1;
        #1  expect_q(1'b1, "capture after release");

`ifdef USE_POWER_PINS
        #1  VPWR = 1'b0;
        #1  expect_q(1'bx, "no supply");
`endif

        if (errors == 0)
            $display("PASS");
        $finish;
    end
endmodule
