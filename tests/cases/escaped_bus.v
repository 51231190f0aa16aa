/* ------------------------------------------------------------------
   escaped_bus.v  escaped names, bus bits and attributes
   ------------------------------------------------------------------ */

(* top = 1 *)
module escaped_bus(clk, rst_n, state);
  input clk;
  input rst_n;
  output [1:0] state;
  wire [1:0] state;
  wire \count[2] ;
  wire \COUNT[2] ;
  wire _00_;
  (* src = "urbeam_seq.sv:40" *)
  sg13g2_dfrbpq_1 \count[2]$_DFF_PN0_  (.RESET_B(rst_n), .D(_00_), .Q(\count[2] ),
    .CLK(clk));
  sg13g2_inv_1 _01_ (.Y(_00_), .A(\count[2] ));
  sg13g2_buf_1 \state[1]$buf  (.A(\count[2] ), .X(state[1]));
  sg13g2_inv_1 _02_ (.A(\count[2] ), .Y(\COUNT[2] ));
  sg13g2_buf_1 _03_ (.A(\COUNT[2] ), .X(state[0]));
endmodule
