module path (CLK, DIN, QOUT);
  input CLK;
  input DIN;
  output QOUT;
  wire gclk1;
  wire gclk2;
  wire q1;
  wire q2;
  wire q3;

  // icg1 drives icg2, so ff3 and ff4 sit behind two clock gates
  sg13g2_lgcp_1 icg1 (.CLK(CLK), .GATE(1'b1), .GCLK(gclk1));
  sg13g2_lgcp_1 icg2 (.CLK(gclk1), .GATE(1'b1), .GCLK(gclk2));
  sg13g2_dfrbp_1 ff1 (.CLK(gclk1), .D(DIN), .RESET_B(1'b1), .Q(q1), .Q_N());
  sg13g2_dfrbp_1 ff2 (.CLK(gclk1), .D(q1), .RESET_B(1'b1), .Q(q2), .Q_N());
  sg13g2_dfrbp_1 ff3 (.CLK(gclk2), .D(q2), .RESET_B(1'b1), .Q(q3), .Q_N());
  sg13g2_dfrbp_1 ff4 (.CLK(gclk2), .D(q3), .RESET_B(1'b1), .Q(QOUT), .Q_N());
endmodule
