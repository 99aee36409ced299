module one_group (clk_t, d_t, q_t);
  input clk_t;
  input d_t;
  output q_t;
  wire clk_t_root;
  wire clk_t_0;
  wire p_t_0;
  wire q_t_0;
  wire hold_t_1;
  wire d_t_1;
  INV_1 clkbuf_t_root (.A(clk_t), .Y(clk_t_root));
  INV_1 clkbuf_t_0 (.A(clk_t_root), .Y(clk_t_0));
  PGEN_DE gen_t_0 (.CLK(clk_t_0), .P(p_t_0));
  DFFCD_1 bit_t_0 (.D(d_t), .P(p_t_0), .Q(q_t_0));
  INV_1 hold_t_1_a (.A(q_t_0), .Y(hold_t_1));
  DFFCD_1 bit_t_1 (.D(d_t_1), .P(p_t_0), .Q(q_t));
endmodule
