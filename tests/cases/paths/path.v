module path (CLK, DIN, EN, QOUT, QSCAN);
  input CLK;
  input DIN;
  input EN;
  output QOUT;
  output QSCAN;
  wire gclk1;
  wire gclk2;
  wire gclk3;
  wire q1;
  wire q2;
  wire q3;
  wire lq1;
  wire q5;

  // icg1 drives icg2, so ff3 and ff4 sit behind two clock gates
  sg13g2_lgcp_1 icg1 (.CLK(CLK), .GATE(1'b1), .GCLK(gclk1));
  sg13g2_lgcp_1 icg2 (.CLK(gclk1), .GATE(1'b1), .GCLK(gclk2));
  sg13g2_dfrbp_1 ff1 (.CLK(gclk1), .D(DIN), .RESET_B(1'b1), .Q(q1), .Q_N());
  sg13g2_dfrbp_1 ff2 (.CLK(gclk1), .D(q1), .RESET_B(1'b1), .Q(q2), .Q_N());
  sg13g2_dfrbp_1 ff3 (.CLK(gclk2), .D(q2), .RESET_B(1'b1), .Q(q3), .Q_N());
  sg13g2_dfrbp_1 ff4 (.CLK(gclk2), .D(q3), .RESET_B(1'b1), .Q(QOUT), .Q_N());

  // icg3 passes the clock on its test enable alone. EN is held low in the
  // ngspice run but is no constant here, because OpenSTA stops a clock gate
  // whose enable is tied low whatever its test pin says.
  sg13g2_slgcp_1 icg3 (.CLK(CLK), .GATE(EN), .SCE(1'b1), .GCLK(gclk3));

  // lat1 is held open, so q1 reaches ff5 through the latch's D to Q arc
  sg13g2_dlhq_1 lat1 (.D(q1), .GATE(1'b1), .Q(lq1));
  sg13g2_dfrbp_2 ff5 (.CLK(gclk3), .D(lq1), .RESET_B(1'b1), .Q(q5), .Q_N());

  // ff6 takes its scan input while SCE is high
  sg13g2_sdfbbp_1 ff6 (.CLK(gclk3), .D(1'b0), .SCD(q5), .SCE(1'b1), .RESET_B(1'b1), .SET_B(1'b1), .Q(QSCAN), .Q_N());
endmodule
