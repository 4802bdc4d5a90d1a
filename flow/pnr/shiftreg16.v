// shiftreg16 -- test block of slicefabric: 16 double-edge flip-flops in a chain, and a mux4 that
// picks one of four taps of the chain (every fourth flop) by the selects sel1 sel0 onto port y.
// Plain structural Verilog, cells of our library only. Written by hand (generated once by the loop
// in its first version); power pins are tied by OpenROAD's global_connect.
module shiftreg16 (clk, d, sel0, sel1, q, y);
  input clk;
  input d;
  input sel0;
  input sel1;
  output q;
  output y;
  wire s1;
  wire s2;
  wire s3;
  wire s4;
  wire s5;
  wire s6;
  wire s7;
  wire s8;
  wire s9;
  wire s10;
  wire s11;
  wire s12;
  wire s13;
  wire s14;
  wire s15;
  detff r0 (.CLK(clk), .D(d), .Q(s1));
  detff r1 (.CLK(clk), .D(s1), .Q(s2));
  detff r2 (.CLK(clk), .D(s2), .Q(s3));
  detff r3 (.CLK(clk), .D(s3), .Q(s4));
  detff r4 (.CLK(clk), .D(s4), .Q(s5));
  detff r5 (.CLK(clk), .D(s5), .Q(s6));
  detff r6 (.CLK(clk), .D(s6), .Q(s7));
  detff r7 (.CLK(clk), .D(s7), .Q(s8));
  detff r8 (.CLK(clk), .D(s8), .Q(s9));
  detff r9 (.CLK(clk), .D(s9), .Q(s10));
  detff r10 (.CLK(clk), .D(s10), .Q(s11));
  detff r11 (.CLK(clk), .D(s11), .Q(s12));
  detff r12 (.CLK(clk), .D(s12), .Q(s13));
  detff r13 (.CLK(clk), .D(s13), .Q(s14));
  detff r14 (.CLK(clk), .D(s14), .Q(s15));
  detff r15 (.CLK(clk), .D(s15), .Q(q));
  mux4 m0 (.A0(s4), .A1(s8), .A2(s12), .A3(q), .S0(sel0), .S1(sel1), .X(y));
endmodule
