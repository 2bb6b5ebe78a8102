module case_block (clk,
    rst_n,
    in,
    out);
 input clk;
 input rst_n;
 input [2:0] in;
 output [2:0] out;

 wire clknet_0_clk;
 wire net1;
 wire net2;
 wire \cleaned[0] ;
 wire \cleaned[1] ;
 wire \cleaned[2] ;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkdlybuf4s50_1 input1 (.A(rst_n),
    .X(net1));
 sky130_fd_sc_hd__buf_4 place2 (.A(net1),
    .X(net2));
 whs_schmittbuf_1 schmitt_0 (.A(in[0]),
    .X(\cleaned[0] ));
 whs_schmittbuf_1 schmitt_1 (.A(in[1]),
    .X(\cleaned[1] ));
 whs_schmittbuf_1 schmitt_2 (.A(in[2]),
    .X(\cleaned[2] ));
 whs_sync2_1 sync_0 (.CLK(clknet_0_clk),
    .D(\cleaned[0] ),
    .Q(out[0]));
 whs_sync2_1 sync_1 (.CLK(clknet_0_clk),
    .D(\cleaned[1] ),
    .Q(out[1]));
 whs_sync2r_1 sync_2 (.CLK(clknet_0_clk),
    .D(\cleaned[2] ),
    .RESET_B(net2),
    .Q(out[2]));
endmodule
