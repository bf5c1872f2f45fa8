`timescale 1ns / 1ps

module sar_logic_reset;

    localparam real PERIOD = 1000.0 / 14.0;
    localparam real CHECK_STEP = 5.0;
    localparam real COMP_DELAY = 20.0;
    localparam real COMP_HOLD = 1.0;
    localparam int CONVERSION = 14;
    localparam int WAKE_CYCLES = 48;
    localparam int REPORTED = 40;

    // every input is unknown until the test drives it
    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic comp = 1'bx;
    logic pd = 1'bx;

    logic [9:5] p_pg, p_ng, n_pg, n_ng;
    logic       p_pgt, p_ngt, n_pgt, n_ngt;
    logic [4:0] p_d, n_d;
    logic       sample_top, sample_top_b, sample_bottom, sample_bottom_b, latch_clk;
    logic [9:0] data;
    logic       valid;

    sar_logic dut (.*);

    wire [49:0] outputs = {p_pg, p_pgt, p_ng, p_ngt, p_d, n_pg, n_pgt, n_ng, n_ngt, n_d,
                           sample_top, sample_top_b, sample_bottom, sample_bottom_b, latch_clk,
                           data, valid};

    int    unknown_outputs = 0;
    int    reports = 0;
    int    checks = 0;
    bit    checking = 0;
    bit    clock_running = 0;
    string phase = "power-up";
    logic [15:0] pattern = 16'hace1;

    // clock, unknown until started
    always begin
        wait (clock_running);
        #(PERIOD / 2.0) if (clock_running) clk = clk === 1'b0;
    end

    // comp is only defined from the latch decision to just after the capturing edge
    always @(posedge latch_clk) begin
        pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        comp <= #(COMP_DELAY) pattern[0];
    end

    always @(posedge clk) comp <= #(COMP_HOLD) 1'bx;

    // unknown output bits
    always #(CHECK_STEP) if (checking) begin
        int count;

        count = 0;
        checks++;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
        unknown_outputs += count;
        if (count > 0 && reports < REPORTED) begin
            reports++;
            $display("unknown at %0.1f ns, %s: %0d output bits (%b)", $realtime, phase, count, outputs);
        end
    end

    initial begin
        #10.0 rst_n = 1'b0;
        #1.0 checking = 1;

        // reset asserted while clk and comp are still unknown
        #100.0 phase = "power-up reset, clock running";
        clk = 1'b0;
        clock_running = 1;
        repeat (3) @(negedge clk);
        pd = 1'b0;
        #1.0 rst_n = 1'b1;
        phase = "wake-up count after power-up reset";
        repeat (WAKE_CYCLES) @(posedge clk);
        phase = "after power-up reset";
        repeat (2 * CONVERSION + 8) @(posedge clk);

        // mid-conversion reset, in the high half of the ninth cycle
        #10.0 rst_n = 1'b0;
        phase = "mid-conversion reset";
        repeat (2) @(posedge clk);

        // the clock goes unknown for two cycles under reset
        #1.0 clock_running = 0;
        clk = 1'bx;
        phase = "mid-conversion reset, clock unknown";
        #(2 * PERIOD) clk = 1'b0;
        clock_running = 1;
        phase = "mid-conversion reset, clock running";
        repeat (2) @(negedge clk);
        #1.0 rst_n = 1'b1;
        phase = "wake-up count after mid-conversion reset";
        repeat (WAKE_CYCLES) @(posedge clk);
        phase = "after mid-conversion reset";
        repeat (2 * CONVERSION + 2) @(posedge clk);

        // power-down in the high half of the fifth cycle
        repeat (4) @(posedge clk);
        #10.0 pd = 1'b1;
        phase = "power-down in mid-conversion";
        repeat (2) @(posedge clk);

        // the clock goes unknown, then stops low, and pd falls before it restarts
        #1.0 clock_running = 0;
        clk = 1'bx;
        phase = "power-down, clock unknown";
        #(2 * PERIOD) clk = 1'b0;
        phase = "power-down, clock stopped";
        #(2 * PERIOD) pd = 1'b0;
        phase = "pd released, clock stopped";
        #(2 * PERIOD) clock_running = 1;
        phase = "wake-up count";
        repeat (WAKE_CYCLES) @(posedge clk);
        phase = "after power-down";
        repeat (2 * CONVERSION + 2) @(posedge clk);

        // pd for 20 ns in the low half of the tenth cycle
        repeat (9) @(posedge clk);
        #(PERIOD / 2.0 + 10.0) pd = 1'b1;
        phase = "short power-down";
        #20.0 pd = 1'b0;
        phase = "wake-up count after a short power-down";
        repeat (WAKE_CYCLES) @(posedge clk);
        phase = "after a short power-down";
        repeat (CONVERSION + 2) @(posedge clk);

        // pd and rst_n together, rst_n released first
        #10.0 pd = 1'b1;
        #5.0 rst_n = 1'b0;
        phase = "power-down and reset";
        repeat (2) @(negedge clk);
        #1.0 rst_n = 1'b1;
        phase = "power-down after reset";
        repeat (2) @(negedge clk);
        #5.0 pd = 1'b0;
        phase = "wake-up count after reset";
        repeat (WAKE_CYCLES) @(posedge clk);
        phase = "after power-down and reset";
        repeat (CONVERSION + 2) @(posedge clk);

        #(PERIOD / 2.0) checking = 0;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
