// Three inputs through Schmitt buffers and synchronisers, for the instance check's tests.
module case_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [2:0] in,
    output wire [2:0] out
);

    wire [2:0] cleaned;

    whs_schmittbuf_1 schmitt_0 (.A(in[0]), .X(cleaned[0]));
    whs_schmittbuf_1 schmitt_1 (.A(in[1]), .X(cleaned[1]));
    whs_schmittbuf_1 schmitt_2 (.A(in[2]), .X(cleaned[2]));

    whs_sync2_1 sync_0 (.CLK(clk), .D(cleaned[0]), .Q(out[0]));
    whs_sync2_1 sync_1 (.CLK(clk), .D(cleaned[1]), .Q(out[1]));
    whs_sync2r_1 sync_2 (.CLK(clk), .D(cleaned[2]), .RESET_B(rst_n), .Q(out[2]));

endmodule
