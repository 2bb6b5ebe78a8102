module case_block (clk,
    in,
    out);
 input clk;
 input [1:0] in;
 output [1:0] out;

 wire clknet_0_clk;
 wire \cleaned[0] ;
 wire \cleaned[1] ;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 whs_schmittbuf_1 schmitt_0 (.A(in[0]),
    .X(\cleaned[0] ));
 whs_schmittbuf_1 schmitt_1 (.A(in[1]),
    .X(\cleaned[1] ));
 whs_sync2_1 sync_0 (.CLK(clknet_0_clk),
    .D(\cleaned[0] ),
    .Q(out[0]));
 whs_sync2_1 sync_1 (.CLK(clknet_0_clk),
    .D(\cleaned[1] ),
    .Q(out[1]));
endmodule
