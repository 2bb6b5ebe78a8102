// Two-stage synchroniser, Q follows D after two rising CLK edges.
`timescale 1ns / 1ps

module whs_sync2_1 (
    input  CLK,
    input  D,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Q
);

    reg q1;  // IQ1 in Liberty
    reg q2;  // IQ2 in Liberty

    assign Q = q2;

`ifdef FUNCTIONAL
    always @(posedge CLK) begin
        q1 <= D;
        q2 <= q1;
    end
`else
    // CLK_delayed and D_delayed are driven only by the $setuphold checks, so the specify block
    // must always hold them. A simulator with negative timing checks delays them to fit the window.
    reg  notifier;
    wire awake;
    wire CLK_delayed;
    wire D_delayed;

`ifdef USE_POWER_PINS
    assign awake = (VPWR === 1'b1);
`else
    assign awake = 1'b1;
`endif

    // STAGES
    always @(posedge CLK_delayed) begin
        q1 <= D_delayed;
        q2 <= q1;
    end

    // Timing violation
    always @(notifier)
        q1 <= 1'bx;

    // Delays from whetsync__tt_025C_1v80 at 0.04 ns input slew and 0.008 pF with its scalar setup and hold, written by whetsync/views/verilog.py
    specify
        (posedge CLK => (Q : D)) = (0.560, 0.434);
        $setuphold (posedge CLK, posedge D, -0.129, 0.171, notifier, awake, awake, CLK_delayed, D_delayed);
        $setuphold (posedge CLK, negedge D, 0.004, 0.036, notifier, awake, awake, CLK_delayed, D_delayed);
    endspecify
`endif

endmodule
