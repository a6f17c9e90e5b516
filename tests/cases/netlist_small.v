module small(clk, rst, q, hi);
  input clk;
  input rst;
  output q;
  output hi;
  wire \state[0] ;
  wire reset_n;
  sg13g2_inv_1 u1 (
    .Y(reset_n),
    .A(rst)
  );
  sg13g2_dfrbp_1 u2 (
    .RESET_B(reset_n),
    .D(\state[0] ),
    .CLK(clk),
    .Q_N(),
    .Q(q)
  );
  sg13g2_nand2b_1 u3 (
    .B(q),
    .A_N(rst),
    .Y(\state[0] )
  );
  sg13g2_tiehi u4 (
    .L_HI(hi)
  );
endmodule
