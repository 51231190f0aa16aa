// ------------------------------------------------------------------
// garbled_statement.v  connection list missing a comma
// ------------------------------------------------------------------

module garbled_statement (a, y);
  input a;
  output y;
  wire y_n;
  sg13g2_inv_1 first (.A(a), .Y(y_n));
  sg13g2_inv_1 second (.A(y_n) .Y(y));
endmodule
