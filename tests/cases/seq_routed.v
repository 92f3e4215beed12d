module toggle (clk,
    q,
    rst_n);
 input clk;
 output q;
 input rst_n;

 wire net1;
 wire net2;
 wire q_int;
 wire \stage.d ;
 wire clknet_0_clk;

 sg13g2_buf_1 input1 (.A(rst_n),
    .X(net1));
 sg13g2_tiehi \q$_DFF_PN0__1  (.L_HI(net2));
 sg13g2_dfrbpq_1 \q$_DFF_PN0_  (.RESET_B(net2),
    .D(\stage.d ),
    .Q(q_int),
    .CLK(clknet_0_clk));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_nand2_1 _1_ (.Y(\stage.d ),
    .B(net1),
    .A(q_int));
 sg13g2_buf_1 output2 (.A(q_int),
    .X(q));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_fill_2 FILLER_0_1 ();
endmodule
