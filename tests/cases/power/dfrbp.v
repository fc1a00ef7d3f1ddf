module top (clk, d, rst, q);
  input clk, d, rst;
  output q;
  wire qn;
  sg13g2_dfrbp_1 ff (.CLK(clk), .D(d), .RESET_B(rst), .Q(q), .Q_N(qn));
endmodule
