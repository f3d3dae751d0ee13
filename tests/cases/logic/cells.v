module sg13g2_inv_1 (Y, A);
    output Y;
    input A;
endmodule
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
    output Q;
    input CLK, D, RESET_B;
endmodule
module sg13g2_tiehi (L_HI);
    output L_HI;
endmodule
