module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       pd,

    output logic [9:5] p_pg,
    output logic       p_pgt,
    output logic [9:5] p_ng,
    output logic       p_ngt,
    output logic [4:0] p_d,

    output logic [9:5] n_pg,
    output logic       n_pgt,
    output logic [9:5] n_ng,
    output logic       n_ngt,
    output logic [4:0] n_d,

    output logic       sample_top,
    output logic       sample_top_b,
    output logic       sample_bottom,
    output logic       sample_bottom_b,
    output logic       latch_clk,

    output logic [9:0] data,
    output logic       valid
);

    localparam logic [3:0] LAST_CYCLE = 4'd13;
    localparam logic [3:0] FIRST_TRIAL = 4'd4;

    logic [3:0] cycle;
    logic [9:0] code;
    logic [9:0] code_b;
    logic       enable;
    logic       enable_b;

    logic [3:0] next_cycle;
    logic       next_enable;
    logic [9:0] trial;
    logic [9:0] decided;
    logic [9:0] next_code;

    // sequence
    assign next_cycle  = (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
    assign next_enable = next_cycle >= FIRST_TRIAL;

    // bit under trial in this cycle, none while tracking
    always_comb begin
        trial = '0;
        if (cycle >= FIRST_TRIAL)
            trial[LAST_CYCLE - cycle] = 1'b1;
    end

    // comp high means the DAC is above the input, so the trial bit is cleared
    assign decided = code & ~(trial & {10{comp}});

    always_comb begin
        if (cycle == FIRST_TRIAL - 4'd1)
            next_code = 10'b1000000000;
        else if (cycle == LAST_CYCLE || cycle < FIRST_TRIAL)
            next_code = '0;
        else
            next_code = decided | (trial >> 1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle    <= '0;
            code     <= '0;
            code_b   <= '1;
            enable   <= 1'b0;
            enable_b <= 1'b1;
        end else begin
            cycle    <= next_cycle;
            code     <= next_code;
            code_b   <= ~next_code;
            enable   <= next_enable;
            enable_b <= ~next_enable;
        end
    end

    // MSB driver gates, each from its own register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p_ng <= '0;
            n_pg <= '1;
        end else begin
            p_ng <= {5{next_enable}} & ~next_code[9:5];
            n_pg <= {5{~next_enable}} | next_code[9:5];
        end
    end

    // the code is zero while the drivers are off, so these follow the code register
    assign p_pg = code_b[9:5];
    assign n_ng = code[9:5];
    assign p_d  = code_b[4:0];
    assign n_d  = code[4:0];

    // termination unit
    assign p_pgt = 1'b1;
    assign p_ngt = enable;
    assign n_pgt = enable_b;
    assign n_ngt = 1'b0;

    // sampling phases
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_top   <= 1'b1;
            sample_top_b <= 1'b0;
        end else begin
            sample_top   <= next_cycle < FIRST_TRIAL - 4'd1;
            sample_top_b <= next_cycle >= FIRST_TRIAL - 4'd1;
        end
    end

    // both phases are clocked from one inverted clock, so the pair switches together
    logic clk_b;
    assign clk_b = ~clk;

    always_ff @(posedge clk_b or negedge rst_n) begin
        if (!rst_n) begin
            sample_bottom   <= 1'b1;
            sample_bottom_b <= 1'b0;
        end else begin
            sample_bottom   <= sample_top;
            sample_bottom_b <= sample_top_b;
        end
    end

    // enable changes only while clk is high, so the gated clock cannot glitch
    assign latch_clk = ~clk & enable;

    // result
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= cycle == LAST_CYCLE;
            if (cycle == LAST_CYCLE)
                data <= decided;
        end
    end

endmodule
