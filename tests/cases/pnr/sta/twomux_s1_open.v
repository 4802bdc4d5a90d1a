// STA gate case: twomux.v with the mux's S1 left open: S1 has no timed path to y, which the gate
// must report (port sel1 drives nothing).
module twomux_s1_open (clk, d, sel0, sel1, q, y);
  input clk;
  input d;
  input sel0;
  input sel1;
  output q;
  output y;
  wire s1;
  detff r0 (.CLK(clk), .D(d), .Q(s1));
  detff r1 (.CLK(clk), .D(s1), .Q(q));
  mux4 m0 (.A0(s1), .A1(q), .A2(s1), .A3(q), .S0(sel0), .S1(), .X(y));
endmodule
