// four registers on one clock: sw[1] and sw[2] leave through two and four buffers,
// sw[3] comes from the falling edge
module skew_probe (input clk, input d, input rst_n, output [3:0] sw);

  wire q0, q1, q2, q3, clk_n;
  wire [3:0] chain;

  sg13g2_dfrbpq_1 r0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q0));
  sg13g2_dfrbpq_1 r1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q1));
  sg13g2_dfrbpq_1 r2 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q2));
  sg13g2_inv_1 clock_inverter (.A(clk), .Y(clk_n));
  sg13g2_dfrbpq_1 f3 (.CLK(clk_n), .D(d), .RESET_B(rst_n), .Q(q3));

  sg13g2_buf_1 b10 (.A(q1), .X(chain[0]));
  sg13g2_buf_1 b11 (.A(chain[0]), .X(sw[1]));

  sg13g2_buf_1 b20 (.A(q2), .X(chain[1]));
  sg13g2_buf_1 b21 (.A(chain[1]), .X(chain[2]));
  sg13g2_buf_1 b22 (.A(chain[2]), .X(chain[3]));
  sg13g2_buf_1 b23 (.A(chain[3]), .X(sw[2]));

  assign sw[0] = q0;
  assign sw[3] = q3;

endmodule
