module path (CLK, DIN, QOUT);
  input CLK;
  input DIN;
  output QOUT;
  wire gclk;
  wire q1;

  sg13g2_lgcp_1 icg (.CLK(CLK), .GATE(1'b1), .GCLK(gclk));
  sg13g2_dfrbp_1 ff1 (.CLK(gclk), .D(DIN), .RESET_B(1'b1), .Q(q1), .Q_N());
  sg13g2_dfrbp_1 ff2 (.CLK(gclk), .D(q1), .RESET_B(1'b1), .Q(QOUT), .Q_N());
endmodule
