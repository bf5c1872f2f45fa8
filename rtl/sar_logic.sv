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

    // Rising edges from pd falling or rst_n rising to the first sample. 48 edges at 28 MHz are
    // 1.7 us, past the bias restart of up to 1.2 us, and at 14 MHz the first valid comes 4.2 us
    // after the release.
    localparam int WAKE_CYCLES = 48;

    // The synchroniser, the release of the hold and three tracking cycles take six of those
    // edges, so the counter is loaded with the rest.
    localparam logic [5:0] WAKE_LOAD = 6'(WAKE_CYCLES - 6);

    logic       sleep;
    logic [1:0] pd_sync;
    logic       pd_held;
    logic [5:0] wake_count;
    logic       waking;
    logic       sequence_rst_n;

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

    // A reset is a power-down of the logic alone. rst_n may rise while the bias is still starting
    // after a supply ramp, so its release runs the same wake-up count as pd falling.
    assign sleep = pd | ~rst_n;

    // power-down synchroniser
    // sleep sets both stages without a clock. When it falls, the second stage and the flag below
    // still take a one, so only the first stage can go metastable.
    always_ff @(posedge clk or posedge sleep) begin
        if (sleep)
            pd_sync <= 2'b11;
        else
            pd_sync <= {pd_sync[0], 1'b0};
    end

    assign pd_held = pd_sync[1];

    // wake-up count
    always_ff @(posedge clk or posedge sleep) begin
        if (sleep)
            wake_count <= WAKE_LOAD;
        else if (pd_held)
            wake_count <= WAKE_LOAD;
        else if (wake_count != '0)
            wake_count <= wake_count - 6'd1;
    end

    // The flag is set by sleep alone and cleared on clk, so the hold below takes effect without
    // a clock and ends on a clock edge.
    always_ff @(posedge clk or posedge sleep) begin
        if (sleep)
            waking <= 1'b1;
        else
            waking <= waking & (pd_held | wake_count != '0);
    end

    assign sequence_rst_n = ~waking;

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

    always_ff @(posedge clk or negedge sequence_rst_n) begin
        if (!sequence_rst_n) begin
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
    always_ff @(posedge clk or negedge sequence_rst_n) begin
        if (!sequence_rst_n) begin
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
    always_ff @(posedge clk or negedge sequence_rst_n) begin
        if (!sequence_rst_n) begin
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

    always_ff @(posedge clk_b or negedge sequence_rst_n) begin
        if (!sequence_rst_n) begin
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
    always_ff @(posedge clk or negedge sequence_rst_n) begin
        if (!sequence_rst_n) begin
            data  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= cycle == LAST_CYCLE;
            if (cycle == LAST_CYCLE)
                data <= decided;
        end
    end

endmodule
