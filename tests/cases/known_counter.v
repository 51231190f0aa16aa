// ------------------------------------------------------------------
// known_counter.v  two-bit netlist with known SPICE lines
// ------------------------------------------------------------------

module known_counter (clk, rst_n, en, q);
  input clk;
  input rst_n;
  input en;
  output q;

  wire gclk;
  wire d;
  wire q_int;
  wire q_n;

  sg13g2_and2_1 gate (.B(en), .A(clk), .X(gclk));
  sg13g2_nand2b_1 mix (.B(q_int), .Y(d), .A_N(en));
  sg13g2_dfrbpq_1 flop (.RESET_B(rst_n), .D(d), .CLK(gclk), .Q(q_int));
  sg13g2_inv_1 load (.A(q_int));
  sg13g2_buf_1 drive (.X(q), .A(q_int));
endmodule
