module pulse_pair (CLK, D, Q);
  input CLK, D;
  output Q;
  wire p, q_launch, hold_1, hold_2;

  PGEN_DE gen (.CLK(CLK), .P(p));
  DFFCD_1 launch (.D(D), .P(p), .Q(q_launch));
  INV_1 delay_1 (.A(q_launch), .Y(hold_1));
  INV_1 delay_2 (.A(hold_1), .Y(hold_2));
  DFFCD_1 capture (.D(hold_2), .P(p), .Q(Q));
endmodule
