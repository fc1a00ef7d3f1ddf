module clock_arcs (CLK_FF, CLK_SCAN_OFF, CLK_SCAN_ON, CLK_SCAN_DRIVEN, SCAN_ENABLE, Q_FF, Q_SCAN_OFF, Q_SCAN_ON, Q_SCAN_DRIVEN);
  input CLK_FF;
  input CLK_SCAN_OFF;
  input CLK_SCAN_ON;
  input CLK_SCAN_DRIVEN;
  input SCAN_ENABLE;
  output Q_FF;
  output Q_SCAN_OFF;
  output Q_SCAN_ON;
  output Q_SCAN_DRIVEN;

  // each clock pin has a port of its own and each Q drives its port alone,
  // so a CLK to Q arrival is the arc's table value at the port's slew and load
  sg13g2_dfrbp_1 ff (.CLK(CLK_FF), .D(1'b0), .RESET_B(1'b1), .Q(Q_FF), .Q_N());
  sg13g2_sdfbbp_1 scan_off (.CLK(CLK_SCAN_OFF), .D(1'b0), .SCD(1'b0), .SCE(1'b0), .RESET_B(1'b1), .SET_B(1'b1), .Q(Q_SCAN_OFF), .Q_N());
  sg13g2_sdfbbp_1 scan_on (.CLK(CLK_SCAN_ON), .D(1'b0), .SCD(1'b0), .SCE(1'b1), .RESET_B(1'b1), .SET_B(1'b1), .Q(Q_SCAN_ON), .Q_N());
  sg13g2_sdfbbp_1 scan_driven (.CLK(CLK_SCAN_DRIVEN), .D(1'b0), .SCD(1'b0), .SCE(SCAN_ENABLE), .RESET_B(1'b1), .SET_B(1'b1), .Q(Q_SCAN_DRIVEN), .Q_N());
endmodule
