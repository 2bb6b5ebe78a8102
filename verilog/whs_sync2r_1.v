// Two-stage synchroniser with clear, Q follows D after two rising CLK edges and both stages are low while RESET_B is low.
`timescale 1ns / 1ps

module whs_sync2r_1 (
    input  CLK,
    input  D,
    input  RESET_B,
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
    always @(posedge CLK or negedge RESET_B) begin
        if (!RESET_B) begin
            q1 <= 1'b0;
            q2 <= 1'b0;
        end else begin
            q1 <= D;
            q2 <= q1;
        end
    end
`else
    // CLK_delayed, D_delayed and RESET_B_delayed are driven only by the timing checks, so the
    // specify block must always hold them. A simulator with negative timing checks delays them
    // to fit the windows.
    reg  notifier;
    wire awake;
    wire CLK_delayed;
    wire D_delayed;
    wire RESET_B_delayed;

`ifdef USE_POWER_PINS
    assign awake = (VPWR === 1'b1);
`else
    assign awake = 1'b1;
`endif

    // STAGES
    always @(posedge CLK_delayed or negedge RESET_B_delayed) begin
        if (!RESET_B_delayed) begin
            q1 <= 1'b0;
            q2 <= 1'b0;
        end else begin
            q1 <= D_delayed;
            q2 <= q1;
        end
    end

    // Timing violation
    always @(notifier)
        q1 <= 1'bx;

    // Delays from whetsync__tt_025C_1v80 at 0.04 ns input slew and 0.008 pF with its scalar setup, hold, recovery, removal and pulse width, written by whetsync/views/verilog.py
    specify
        (posedge CLK => (Q : D)) = (0.421, 0.440);
        (negedge RESET_B => (Q +: RESET_B)) = (0.700);
        $setuphold (posedge CLK, posedge D, -0.057, 0.128, notifier, awake, awake, CLK_delayed, D_delayed);
        $setuphold (posedge CLK, negedge D, 0.011, 0.036, notifier, awake, awake, CLK_delayed, D_delayed);
        $recrem (posedge RESET_B, posedge CLK, -0.150, 0.334, notifier, awake, awake, RESET_B_delayed, CLK_delayed);
        $width (negedge RESET_B &&& awake, 0.406, 0, notifier);
    endspecify
`endif

endmodule
