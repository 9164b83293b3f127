// Test input for tests/test_flow.py, written by hand in the form of the
// flow's 6_final.v: the synchroniser of seq_sync.v with other
// names, a clock buffer, output buffers, rst_int from a NAND with a tie
// cell, and the physical-only cells of a routed block (fill, decap,
// antenna diode).
module seq (clk,
    pd,
    ready,
    rst_int);
 input clk;
 input pd;
 output ready;
 output rst_int;

 wire net1;
 wire net2;
 wire clknet_0_clk;
 wire \sync[0] ;
 wire \sync[1] ;
 wire one;
 wire one2;

 sg13g2_antennanp ANTENNA_1 (.A(pd));
 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_inv_1 _5_ (.A(pd),
    .Y(net1));
 sg13g2_tiehi _6_ (.L_HI(one));
 sg13g2_tiehi _7_ (.L_HI(one2));
 sg13g2_dfrbpq_1 \sync[0]$_DFF_PP0_  (.RESET_B(net1),
    .D(one),
    .Q(\sync[0] ),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \sync[1]$_DFF_PP0_  (.RESET_B(net1),
    .D(\sync[0] ),
    .Q(\sync[1] ),
    .CLK(clknet_0_clk));
 sg13g2_nand2_1 _8_ (.A(\sync[1] ),
    .B(one2),
    .Y(net2));
 sg13g2_buf_1 output1 (.A(net2),
    .X(rst_int));
 sg13g2_buf_1 output2 (.A(\sync[1] ),
    .X(ready));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_fill_2 FILLER_0_1 ();
 sg13g2_decap_4 FILLER_0_3 ();
endmodule
