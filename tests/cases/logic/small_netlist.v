module small (a,
    clk,
    y);
 input a;
 input clk;
 output y;

 wire \stage[0] ;
 wire stage_0_b;

 sg13g2_inv_1 _1_ (.A(a),
    .Y(\stage[0] ));
 sg13g2_dfrbpq_1 \hold$_DFF_  (.RESET_B(stage_0_b),
    .D(\stage[0] ),
    .Q(y),
    .CLK(clk));
 sg13g2_tiehi tie (.L_HI(stage_0_b));
endmodule
