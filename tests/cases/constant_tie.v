// ------------------------------------------------------------------
// constant_tie.v  pins tied to constants, an assigned output
// ------------------------------------------------------------------

module constant_tie (a, y, z);
  input a;
  output y;
  output z;
  wire w;
  wire w_n;
  sg13g2_nand3_1 tied (.A(a), .B(1'b1), .C(1'h1), .Y(w));
  sg13g2_or2_1 low (.A(w), .B(1'b0), .X(y));
  sg13g2_inv_1 invert (.A(w), .Y(w_n));
  assign z = w_n;
endmodule
