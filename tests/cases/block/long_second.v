module long_second (clk_a, clk_b, d_a, d_b, q_a, q_b);
  input clk_a;
  input clk_b;
  input d_a;
  input d_b;
  output q_a;
  output q_b;
  wire clk_a_root;
  wire clk_a_0;
  wire p_a_0;
  wire clk_b_root;
  wire clk_b_0;
  wire p_b_0;
  wire q_b_0;
  wire hold_b_1;
  wire d_b_1;

  INV_1 clkbuf_a_root (.A(clk_a), .Y(clk_a_root));
  INV_1 clkbuf_a_0 (.A(clk_a_root), .Y(clk_a_0));
  PGEN_DE gen_a_0 (.CLK(clk_a_0), .P(p_a_0));
  DFFCD_1 bit_a_0 (.D(d_a), .P(p_a_0), .Q(q_a));
  INV_1 clkbuf_b_root (.A(clk_b), .Y(clk_b_root));
  INV_1 clkbuf_b_0 (.A(clk_b_root), .Y(clk_b_0));
  PGEN_DE gen_b_0 (.CLK(clk_b_0), .P(p_b_0));
  DFFCD_1 bit_b_0 (.D(d_b), .P(p_b_0), .Q(q_b_0));
  INV_1 hold_b_1_a (.A(q_b_0), .Y(hold_b_1));
  INV_1 hold_b_1_b (.A(hold_b_1), .Y(d_b_1));
  DFFCD_1 bit_b_1 (.D(d_b_1), .P(p_b_0), .Q(q_b));
endmodule
