module sg13g2_slgcp_1 (
    input  CLK,
    input  GATE,
    input  SCE,
    output GCLK
);

    wire enable;

    \$_OR_ either (.A(GATE), .B(SCE), .Y(enable));
    sg13g2_lgcp_1 gate (.CLK(CLK), .GATE(enable), .GCLK(GCLK));

endmodule
