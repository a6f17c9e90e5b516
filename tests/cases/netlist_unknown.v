module unknown(a, y);
  input a;
  output y;
  sg13g2_inv_9 u1 (
    .A(a),
    .Y(y)
  );
endmodule
