// STA gate case: two detff in a chain (d -> r0 -> r1 -> q) and a mux4 choosing between their outputs
// by the ports sel0, sel1 onto port y: every input of the mux has a timed path to y.
module twomux (clk, d, sel0, sel1, q, y);
  input clk;
  input d;
  input sel0;
  input sel1;
  output q;
  output y;
  wire s1;
  detff r0 (.CLK(clk), .D(d), .Q(s1));
  detff r1 (.CLK(clk), .D(s1), .Q(q));
  mux4 m0 (.A0(s1), .A1(q), .A2(s1), .A3(q), .S0(sel0), .S1(sel1), .X(y));
endmodule
