// Schmitt-input buffer, X follows A with hysteresis.
`timescale 1ns / 1ps

module whs_schmittbuf_1 (
    input  A,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output X
);

    assign X = A;

    // Delays from whetsync__tt_025C_1v80 at 0.04 ns input slew and 0.008 pF, written by whetsync/views/verilog.py
    specify
        (A +=> X) = (0.195, 0.279);
    endspecify

endmodule
