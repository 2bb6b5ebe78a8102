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

endmodule
