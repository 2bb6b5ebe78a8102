// Sixteen asynchronous inputs through Schmitt buffers and synchronisers into a rise counter.
`timescale 1ns / 1ps

module whetsync_block (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [15:0] in,
    output reg  [15:0] count
);

    wire [15:0] cleaned;  // after the Schmitt buffers
    wire [15:0] synced;   // after the synchronisers

    whs_schmittbuf_1 schmitt_00 (.A(in[0]), .X(cleaned[0]));
    whs_schmittbuf_1 schmitt_01 (.A(in[1]), .X(cleaned[1]));
    whs_schmittbuf_1 schmitt_02 (.A(in[2]), .X(cleaned[2]));
    whs_schmittbuf_1 schmitt_03 (.A(in[3]), .X(cleaned[3]));
    whs_schmittbuf_1 schmitt_04 (.A(in[4]), .X(cleaned[4]));
    whs_schmittbuf_1 schmitt_05 (.A(in[5]), .X(cleaned[5]));
    whs_schmittbuf_1 schmitt_06 (.A(in[6]), .X(cleaned[6]));
    whs_schmittbuf_1 schmitt_07 (.A(in[7]), .X(cleaned[7]));
    whs_schmittbuf_1 schmitt_08 (.A(in[8]), .X(cleaned[8]));
    whs_schmittbuf_1 schmitt_09 (.A(in[9]), .X(cleaned[9]));
    whs_schmittbuf_1 schmitt_10 (.A(in[10]), .X(cleaned[10]));
    whs_schmittbuf_1 schmitt_11 (.A(in[11]), .X(cleaned[11]));
    whs_schmittbuf_1 schmitt_12 (.A(in[12]), .X(cleaned[12]));
    whs_schmittbuf_1 schmitt_13 (.A(in[13]), .X(cleaned[13]));
    whs_schmittbuf_1 schmitt_14 (.A(in[14]), .X(cleaned[14]));
    whs_schmittbuf_1 schmitt_15 (.A(in[15]), .X(cleaned[15]));

    whs_sync2_1 sync_00 (.CLK(clk), .D(cleaned[0]), .Q(synced[0]));
    whs_sync2_1 sync_01 (.CLK(clk), .D(cleaned[1]), .Q(synced[1]));
    whs_sync2_1 sync_02 (.CLK(clk), .D(cleaned[2]), .Q(synced[2]));
    whs_sync2_1 sync_03 (.CLK(clk), .D(cleaned[3]), .Q(synced[3]));
    whs_sync2_1 sync_04 (.CLK(clk), .D(cleaned[4]), .Q(synced[4]));
    whs_sync2_1 sync_05 (.CLK(clk), .D(cleaned[5]), .Q(synced[5]));
    whs_sync2_1 sync_06 (.CLK(clk), .D(cleaned[6]), .Q(synced[6]));
    whs_sync2_1 sync_07 (.CLK(clk), .D(cleaned[7]), .Q(synced[7]));
    whs_sync2_1 sync_08 (.CLK(clk), .D(cleaned[8]), .Q(synced[8]));
    whs_sync2_1 sync_09 (.CLK(clk), .D(cleaned[9]), .Q(synced[9]));
    whs_sync2_1 sync_10 (.CLK(clk), .D(cleaned[10]), .Q(synced[10]));
    whs_sync2_1 sync_11 (.CLK(clk), .D(cleaned[11]), .Q(synced[11]));

    // Cleared by rst_n, as the counter is
    whs_sync2r_1 sync_12 (.CLK(clk), .D(cleaned[12]), .RESET_B(rst_n), .Q(synced[12]));
    whs_sync2r_1 sync_13 (.CLK(clk), .D(cleaned[13]), .RESET_B(rst_n), .Q(synced[13]));
    whs_sync2r_1 sync_14 (.CLK(clk), .D(cleaned[14]), .RESET_B(rst_n), .Q(synced[14]));
    whs_sync2r_1 sync_15 (.CLK(clk), .D(cleaned[15]), .RESET_B(rst_n), .Q(synced[15]));

    // RISE COUNTER
    // rst_n clears it directly until the reset synchroniser whs_rstsync2_1 is built.
    reg  [15:0] last;     // synced one cycle later
    wire        rose = |(synced & ~last);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last  <= 16'b0;
            count <= 16'b0;
        end else begin
            last <= synced;
            if (rose)
                count <= count + 16'd1;
        end
    end

endmodule
