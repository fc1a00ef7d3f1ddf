module mapping_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] stream,
    input  logic       load_a,
    input  logic       load_b,
    input  logic [3:0] bank_d,
    output logic [3:0] stage,
    output logic [3:0] bank_a,
    output logic [3:0] bank_b
);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            stage <= '0;
        else
            stage <= stream;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            bank_a <= '0;
        else if (load_a)
            bank_a <= bank_d;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            bank_b <= '0;
        else if (load_b)
            bank_b <= stage;

endmodule
