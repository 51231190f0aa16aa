// ------------------------------------------------------------------
// floating_gate.v  input net with no driver
// ------------------------------------------------------------------

module floating_gate (a, y);
  input a;
  output y;
  wire nowhere;
  sg13g2_nand2_1 gate (.A(a), .B(nowhere), .Y(y));
endmodule
