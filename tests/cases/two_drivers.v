// ------------------------------------------------------------------
// two_drivers.v  net driven by two outputs
// ------------------------------------------------------------------

module two_drivers (a, y);
  input a;
  output y;
  sg13g2_inv_1 first (.A(a), .Y(y));
  sg13g2_buf_1 second (.A(a), .X(y));
endmodule
