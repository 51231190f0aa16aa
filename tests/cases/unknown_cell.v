// ------------------------------------------------------------------
// unknown_cell.v  instance of a cell the kit lacks
// ------------------------------------------------------------------

module unknown_cell (a, y);
  input a;
  output y;
  sg13g2_inv_1 first (.A(a), .Y(y_n));
  sg13g2_inv_99 second (.A(y_n), .Y(y));
endmodule
