`timescale 1ns / 1ps

module sar_logic_bench;

    localparam real PERIOD = 1000.0 / 14.0;
    localparam real COMP_DELAY = 20.0;
    localparam real CHECK_DELAY = 1.0;
    localparam real INPUT_STEP_DELAY = 5.0;
    localparam int LAST_CYCLE = 13;
    localparam int REPORTED = 40;

    localparam int FLOATING = 0;
    localparam int TO_VREFN = 1;
    localparam int TO_VREFP = 2;
    localparam int SHORTED = 3;
    localparam int UNKNOWN = 4;
    localparam int TERMINATION = 10;

    `include "logic_weights.svh"

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic comp = 1'b0;
    logic pd = 1'b0;

    logic [9:5] p_pg, p_ng, n_pg, n_ng;
    logic       p_pgt, p_ngt, n_pgt, n_ngt;
    logic [4:0] p_d, n_d;
    logic       sample_top, sample_top_b, sample_bottom, sample_bottom_b, latch_clk;
    logic [9:0] data;
    logic       valid;

    sar_logic dut (.*);

    int   failures = 0;
    int   results = 0;
    int   sampled = 0;
    int   cycle = 0;
    int   latches = 0;
    bit   running = 0;
    real  live_input;
    real  held_input;
    logic [9:0] last_data;

    int plate_p [0:10];
    int plate_n [0:10];

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("failure at %0.1f ns, cycle %0d: %s", $realtime, cycle, message);
    endtask

    // plate state from the gate pair of a split-gate driver
    function automatic int driver(input logic pg, input logic ng);
        case ({pg, ng})
            2'b10: return FLOATING;
            2'b11: return TO_VREFN;
            2'b00: return TO_VREFP;
            2'b01: return SHORTED;
            default: return UNKNOWN;
        endcase
    endfunction

    // lsb plates hang on plain inverters
    function automatic int inverter(input logic d);
        case (d)
            1'b1: return TO_VREFN;
            1'b0: return TO_VREFP;
            default: return UNKNOWN;
        endcase
    endfunction

    function automatic int complement(input int state);
        case (state)
            TO_VREFN: return TO_VREFP;
            TO_VREFP: return TO_VREFN;
            FLOATING: return FLOATING;
            default: return UNKNOWN;
        endcase
    endfunction

    function automatic string name(input int state);
        case (state)
            FLOATING: return "floating";
            TO_VREFN: return "vrefn";
            TO_VREFP: return "vrefp";
            SHORTED: return "shorted";
            default: return "unknown";
        endcase
    endfunction

    task automatic decode;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            plate_p[bit_index] = inverter(p_d[bit_index]);
            plate_n[bit_index] = inverter(n_d[bit_index]);
        end
        for (int bit_index = 5; bit_index < 10; bit_index++) begin
            plate_p[bit_index] = driver(p_pg[bit_index], p_ng[bit_index]);
            plate_n[bit_index] = driver(n_pg[bit_index], n_ng[bit_index]);
        end
        plate_p[TERMINATION] = driver(p_pgt, p_ngt);
        plate_n[TERMINATION] = driver(n_pgt, n_ngt);
    endtask

    // the p side's bit is one at vrefp, the n side's at vrefn
    function automatic logic [9:0] code_p;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            code_p[bit_index] = plate_p[bit_index] == TO_VREFP;
    endfunction

    function automatic logic [9:0] code_n;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            code_n[bit_index] = plate_n[bit_index] == TO_VREFN;
    endfunction

    function automatic real dac_level(input logic [9:0] p_code, input logic [9:0] n_code);
        real level_p = 0.0;
        real level_n = 0.0;
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            if (p_code[bit_index]) level_p += weight_p[bit_index];
            if (n_code[bit_index]) level_n += weight_n[bit_index];
        end
        return (level_p + level_n) / 2.0;
    endfunction

    // plate checks shared by both clock phases
    task automatic check_plates;
        bit tracking = cycle < 4;
        logic [9:0] trial = code_p();

        for (int plate = 0; plate <= TERMINATION; plate++) begin
            if (plate_p[plate] == SHORTED || plate_p[plate] == UNKNOWN)
                fail($sformatf("p plate %0d is %s", plate, name(plate_p[plate])));
            if (plate_n[plate] == SHORTED || plate_n[plate] == UNKNOWN)
                fail($sformatf("n plate %0d is %s", plate, name(plate_n[plate])));
            if (plate_n[plate] != complement(plate_p[plate]))
                fail($sformatf("plate %0d: p side %s, n side %s", plate, name(plate_p[plate]), name(plate_n[plate])));
        end

        for (int plate = 5; plate < 10; plate++) begin
            if (tracking && plate_p[plate] != FLOATING)
                fail($sformatf("msb plate %0d driven to %s while tracking", plate, name(plate_p[plate])));
            if (!tracking && plate_p[plate] == FLOATING)
                fail($sformatf("msb plate %0d floating during the conversion", plate));
        end

        if (tracking && plate_p[TERMINATION] != FLOATING)
            fail($sformatf("termination plate driven to %s while tracking", name(plate_p[TERMINATION])));
        if (!tracking && plate_p[TERMINATION] != TO_VREFN)
            fail($sformatf("termination plate at %s during the conversion", name(plate_p[TERMINATION])));

        if (tracking && trial[4:0] !== 5'd0)
            fail($sformatf("lsb plates not at their zero state while tracking (%05b)", trial[4:0]));

        if (sample_top_b !== ~sample_top)
            fail("sample_top_b is not the complement of sample_top");
        if (sample_bottom_b !== ~sample_bottom)
            fail("sample_bottom_b is not the complement of sample_bottom");
    endtask

    task automatic check_after_rise;
        decode();
        check_plates();

        if (valid !== (cycle == 0))
            fail($sformatf("valid is %b", valid));

        if (valid === 1'b1) begin
            if (results >= STIMULI) begin
                fail("more results than conversions");
            end else begin
                if (data !== expected[results])
                    fail($sformatf("conversion %0d of input %0.4f LSB gave %0d, expected %0d",
                                   results, stimulus[results], data, expected[results]));
                results++;
            end
            if (latches != 10)
                fail($sformatf("latch_clk pulsed %0d times in the conversion", latches));
            latches = 0;
        end else if (data !== last_data) begin
            fail($sformatf("data changed from %0d to %0d without valid", last_data, data));
        end
        last_data = data;

        if (sample_top !== (cycle < 3))
            fail($sformatf("sample_top is %b", sample_top));
        if (sample_bottom !== (cycle >= 1 && cycle <= 3))
            fail($sformatf("sample_bottom is %b after the rising edge", sample_bottom));
        if (latch_clk !== 1'b0)
            fail("latch_clk is high while clk is high");
    endtask

    task automatic check_after_fall;
        decode();
        check_plates();

        if (valid !== (cycle == 0))
            fail($sformatf("valid is %b in the low half", valid));
        if (data !== last_data)
            fail("data changed at the falling edge");
        if (sample_bottom !== (cycle < 3))
            fail($sformatf("sample_bottom is %b after the falling edge", sample_bottom));
        if (latch_clk !== (cycle >= 4))
            fail($sformatf("latch_clk is %b in the low half", latch_clk));
    endtask

    // clock
    always #(PERIOD / 2.0) clk = ~clk;

    // reference sequence and checks
    always @(posedge clk) if (running) begin
        cycle = cycle == LAST_CYCLE ? 0 : cycle + 1;
        #(CHECK_DELAY) check_after_rise();
    end

    always @(negedge clk) if (running) begin
        #(CHECK_DELAY) check_after_fall();
    end

    // no msb or termination driver may be on while the input switches are closed
    wire driver_on = ~&p_pg | |p_ng | ~&n_pg | |n_ng | ~p_pgt | p_ngt | ~n_pgt | n_ngt;

    always @(sample_bottom or driver_on) if (running && sample_bottom !== 1'b0 && driver_on !== 1'b0)
        fail("an msb driver is on while sample_bottom is asserted");

    // input held at the sampling instant, moved once the input switches have opened
    always @(negedge sample_top) if (running) begin
        if (sampled < STIMULI) begin
            held_input = live_input;
            sampled++;
        end
    end

    always @(negedge sample_bottom) if (running) begin
        #(INPUT_STEP_DELAY);
        if (sampled < STIMULI)
            live_input = stimulus[sampled];
    end

    // comparator from the weights of the code that the gates present
    always @(posedge latch_clk) if (running) begin
        logic decision;

        decode();
        latches++;
        if (code_n() !== code_p())
            fail($sformatf("p side code %010b and n side code %010b differ at the latch", code_p(), code_n()));
        decision = dac_level(code_p(), code_n()) > held_input;
        comp <= #(COMP_DELAY) decision;
    end

    initial begin
        load_tables();
        live_input = stimulus[0];
        held_input = 0.0;

        repeat (3) @(negedge clk);
        #(CHECK_DELAY);
        rst_n = 1'b1;
        last_data = data;
        running = 1;

        repeat ((STIMULI + 2) * (LAST_CYCLE + 1)) begin
            @(posedge clk);
            if (results == STIMULI) break;
        end
        #(CHECK_DELAY + 0.5);

        if (results < STIMULI)
            fail($sformatf("%0d of %0d conversions gave no result", STIMULI - results, STIMULI));
        $display("conversions = %0d", results);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
