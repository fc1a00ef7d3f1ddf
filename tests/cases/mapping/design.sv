module mapping_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] stream,
    input  logic       load_a,
    input  logic       load_b,
    input  logic [3:0] bank_d,
    input  logic       load_c,
    input  logic       test_en,
    input  logic       view_open,
    input  logic       set_n,
    input  logic       scan_d,
    input  logic       scan_en,
    output logic [3:0] stage,
    output logic [3:0] bank_a,
    output logic [3:0] bank_b,
    output logic [3:0] bank_c,
    output logic [3:0] view,
    output logic       flag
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

    // test_en opens the clock gate as the scan enable of its cell
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            bank_c <= '0;
        else if (load_c | test_en)
            bank_c <= bank_d;

    always_latch
        if (view_open)
            view <= stage;

    // the slang frontend takes no flop with both an asynchronous set and
    // reset, so the scan flop is placed as a cell; tests/cases/mapping/twins.v
    // holds its RTL for the proof
    sg13g2_sdfbbp_1 flag_reg (
        .CLK(clk),
        .D(load_a),
        .SCD(scan_d),
        .SCE(scan_en),
        .RESET_B(rst_n),
        .SET_B(set_n),
        .Q(flag),
        .Q_N()
    );

endmodule
