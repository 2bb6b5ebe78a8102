// Two-stage synchroniser, Q follows D after two rising CLK edges.
`timescale 1ns / 1ps

module whs_sync2_1 (
    input      CLK,
    input      D,
`ifdef USE_POWER_PINS
    inout      VGND,
    inout      VNB,
    inout      VPB,
    inout      VPWR,
`endif
    output reg Q
);

    reg q1;

    always @(posedge CLK) begin
        q1 <= D;
        Q  <= q1;
    end

endmodule
