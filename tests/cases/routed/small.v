module small (clk,
    a,
    y,
    b);
 input clk;
 input a;
 output y;
 input [1:0] b;

 wire _0_;
 wire \held[0] ;
 wire clknet_0_clk;

 cell_nand2 _1_ (.A(a),
    .B(\b[1] ),
    .Y(_0_));
 cell_dff \held[0]$_DFF_P_  (.CLK(clknet_0_clk),
    .D(_0_),
    .Q(\held[0] ));
 cell_buf clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 cell_buf clkload0 (.A(clknet_0_clk));
 cell_nand2 _2_ (.A(\held[0] ),
    .B(\b[0] ),
    .Y(y));
endmodule
