module sg13g2_sdfbbp_1 (
    input      CLK,
    input      D,
    input      SCD,
    input      SCE,
    input      RESET_B,
    input      SET_B,
    output reg Q,
    output     Q_N
);

    always @(posedge CLK or negedge RESET_B or negedge SET_B)
        if (!SET_B)
            Q <= 1'b1;
        else if (!RESET_B)
            Q <= 1'b0;
        else
            Q <= SCE ? SCD : D;

    assign Q_N = !Q;

endmodule
