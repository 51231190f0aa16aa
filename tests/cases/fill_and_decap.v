// ------------------------------------------------------------------
// fill_and_decap.v  physical cells beside one inverter
// ------------------------------------------------------------------

module fill_and_decap (a, y);
  input a;
  output y;
  sg13g2_fill_1 FILLER_0_0 ();
  sg13g2_decap_8 FILLER_0_1 ();
  sg13g2_decap_8 FILLER_0_2 ();
  sg13g2_decap_4 FILLER_0_3 ();
  sg13g2_inv_1 inverter (.A(a), .Y(y));
endmodule
