module mixed (CLK, DIN, EN, SCAN_IN, DOUT, QSCAN);
  input CLK;
  input DIN;
  input EN;
  input SCAN_IN;
  output DOUT;
  output QSCAN;
  wire clk_buffered;
  wire gclk1;
  wire gclk2;
  wire din_n;
  wire q1;
  wire lq1;
  wire q2;
  wire q3;
  wire scan_n;

  // the kit's buffer and inverter drive the written cells, and the kit's own
  // flip-flop sits among them
  sg13g2_buf_1 clkbuf (.A(CLK), .X(clk_buffered));
  sg13g2_lgcp_1 icg1 (.CLK(clk_buffered), .GATE(EN), .GCLK(gclk1));
  sg13g2_slgcp_1 icg2 (.CLK(clk_buffered), .GATE(EN), .SCE(1'b1), .GCLK(gclk2));
  sg13g2_inv_1 dinv (.A(DIN), .Y(din_n));
  sg13g2_dfrbp_1 ff1 (.CLK(gclk1), .D(din_n), .RESET_B(1'b1), .Q(q1), .Q_N());
  sg13g2_dlhq_1 lat1 (.D(q1), .GATE(1'b1), .Q(lq1));
  sg13g2_dfrbpq_1 kitff (.CLK(gclk1), .D(lq1), .RESET_B(1'b1), .Q(q2));
  sg13g2_dfrbp_2 ff2 (.CLK(gclk2), .D(q2), .RESET_B(1'b1), .Q(DOUT), .Q_N());
  sg13g2_inv_1 sinv (.A(SCAN_IN), .Y(scan_n));
  sg13g2_sdfbbp_1 ff3 (.CLK(gclk2), .D(q2), .SCD(scan_n), .SCE(1'b1), .RESET_B(1'b1), .SET_B(1'b1), .Q(q3), .Q_N());
  sg13g2_buf_1 qbuf (.A(q3), .X(QSCAN));
endmodule
