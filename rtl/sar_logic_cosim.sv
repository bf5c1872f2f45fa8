// vlnggen orders the ports of the top module by type, so every signal goes through one vector each way
module sar_logic_cosim (
    input  logic [3:0]  in,
    output logic [49:0] out
);

    // reset starts high, so that a low rst_n at time zero is a falling edge and resets the core
    /* verilator lint_off PROCASSINIT */
    logic reset_n = 1'b1;
    /* verilator lint_on PROCASSINIT */
    always @* reset_n = in[1];

    sar_logic logic_core (
        .clk             (in[0]),
        .rst_n           (reset_n),
        .comp            (in[2]),
        .pd              (in[3]),
        .p_pg            (out[4:0]),
        .p_pgt           (out[5]),
        .p_ng            (out[10:6]),
        .p_ngt           (out[11]),
        .p_d             (out[16:12]),
        .n_pg            (out[21:17]),
        .n_pgt           (out[22]),
        .n_ng            (out[27:23]),
        .n_ngt           (out[28]),
        .n_d             (out[33:29]),
        .sample_top      (out[34]),
        .sample_top_b    (out[35]),
        .sample_bottom   (out[36]),
        .sample_bottom_b (out[37]),
        .latch_clk       (out[38]),
        .data            (out[48:39]),
        .valid           (out[49])
    );

endmodule
