`timescale 1ns / 1ps

module sar_logic_bench;

    localparam real CHECK_DELAY = 1.0;
    localparam real INPUT_STEP_DELAY = 5.0;
    localparam int LAST_CYCLE = 13;
    localparam int REPORTED = 40;

    // wake-up
    localparam int WAKE_CYCLES = 48;
    localparam int SAMPLE_TO_VALID = 11;
    localparam real WAKE_LIMIT = 5000.0;
    localparam real BIAS_RESTART = 1200.0;
    localparam int EDGE_LIMIT = 200;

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
    int   abandoned = 0;
    int   cycle = 0;
    int   latches = 0;
    bit   running = 0;
    real  live_input;
    real  held_input;
    int   live_index = 0;
    int   held_index = 0;
    bit   converting = 0;
    logic [9:0] last_data;

    // reference state of the hold and the wake-up count
    bit   holding = 1;
    bit   waking = 0;
    int   wake_edges = 0;

    // wake-up measurement, from pd falling or rst_n rising to the first sample and the first valid
    bit   measuring = 0;
    bit   sample_pending = 0;
    bit   timed = 0;
    int   since_pd = 0;
    real  released = 0.0;
    real  bias_ready = 0.0;
    int   wakes = 0;

    // clock
    int   clock_mhz;
    real  half_period;
    real  comp_delay;
    bit   clock_on = 0;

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
        bit tracking = holding || cycle < 4;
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

    // reset state, under pd, in the wake-up count and under rst_n
    task automatic check_held;
        if (valid !== 1'b0)
            fail($sformatf("valid is %b while held", valid));
        if (data !== 10'd0)
            fail($sformatf("data is %0d while held", data));
        if (sample_top !== 1'b1)
            fail($sformatf("sample_top is %b while held", sample_top));
        if (sample_bottom !== 1'b1)
            fail($sformatf("sample_bottom is %b while held", sample_bottom));
        if (latch_clk !== 1'b0)
            fail("latch_clk is high while held");
        last_data = data;
    endtask

    task automatic check_now;
        decode();
        check_plates();
        check_held();
    endtask

    task automatic first_sample;
        sample_pending = 0;
        if (since_pd != WAKE_CYCLES)
            fail($sformatf("first sample on rising edge %0d after the release, expected %0d", since_pd, WAKE_CYCLES));
        if (timed)
            $display("wake-up %0d at %0d MHz: first sample on rising edge %0d after the release, %0.3f us",
                     wakes, clock_mhz, since_pd, ($realtime - released) / 1000.0);
        else
            $display("wake-up %0d at %0d MHz: first sample on rising edge %0d after the clock restarts",
                     wakes, clock_mhz, since_pd);
    endtask

    task automatic first_valid;
        real wake_time = $realtime - released;

        measuring = 0;
        if (since_pd != WAKE_CYCLES + SAMPLE_TO_VALID)
            fail($sformatf("first valid on rising edge %0d after the release, expected %0d",
                           since_pd, WAKE_CYCLES + SAMPLE_TO_VALID));
        if (timed && clock_mhz == 14 && wake_time > WAKE_LIMIT)
            fail($sformatf("first valid %0.1f ns after the release", wake_time));
        if (timed)
            $display("wake-up %0d at %0d MHz: first valid on rising edge %0d after the release, %0.3f us",
                     wakes, clock_mhz, since_pd, wake_time / 1000.0);
        else
            $display("wake-up %0d at %0d MHz: first valid on rising edge %0d after the clock restarts",
                     wakes, clock_mhz, since_pd);
    endtask

    task automatic check_after_rise;
        decode();
        check_plates();

        if (holding) begin
            check_held();
        end else begin
            if (valid !== (cycle == 0))
                fail($sformatf("valid is %b", valid));

            if (valid === 1'b1) begin
                if (!converting) begin
                    fail("valid without a sampled input");
                end else begin
                    if (data !== expected[held_index])
                        fail($sformatf("conversion %0d of input %0.4f LSB gave %0d, expected %0d",
                                       results, stimulus[held_index], data, expected[held_index]));
                    results++;
                    converting = 0;
                    if (measuring)
                        first_valid();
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
        end
    endtask

    task automatic check_after_fall;
        decode();
        check_plates();

        if (holding) begin
            check_held();
        end else begin
            if (valid !== (cycle == 0))
                fail($sformatf("valid is %b in the low half", valid));
            if (data !== last_data)
                fail("data changed at the falling edge");
            if (sample_bottom !== (cycle < 3))
                fail($sformatf("sample_bottom is %b after the falling edge", sample_bottom));
            if (latch_clk !== (cycle >= 4))
                fail($sformatf("latch_clk is %b in the low half", latch_clk));
        end
    endtask

    // clock, stopped low between periods when clock_on falls
    always begin
        wait (clock_on);
        #(half_period) clk = 1'b1;
        #(half_period) clk = 1'b0;
    end

    // reference sequence and checks
    always @(posedge clk) if (running) begin
        if (measuring)
            since_pd++;

        if (!rst_n || pd) begin
            holding = 1;
            waking = 0;
        end else if (waking) begin
            wake_edges++;
            if (wake_edges == WAKE_CYCLES - 2) begin
                waking = 0;
                holding = 0;
                cycle = 1;
            end
        end else if (!holding) begin
            cycle = cycle == LAST_CYCLE ? 0 : cycle + 1;
        end

        #(CHECK_DELAY) check_after_rise();
    end

    always @(negedge clk) if (running) begin
        #(CHECK_DELAY) check_after_fall();
    end

    // power-down and reset abandon the conversion at once, with or without a clock
    always @(posedge pd) if (running) begin
        holding = 1;
        waking = 0;
        measuring = 0;
        if (converting)
            abandoned++;
        converting = 0;
        latches = 0;
        #(CHECK_DELAY) check_now();
    end

    // pd falling and rst_n rising both release the hold through the wake-up count
    task automatic start_wake;
        waking = 1;
        wake_edges = 0;
        measuring = 1;
        sample_pending = 1;
        timed = clock_on;
        since_pd = 0;
        released = $realtime;
        bias_ready = $realtime + BIAS_RESTART;
        wakes++;
    endtask

    always @(negedge pd) if (running && rst_n)
        start_wake();

    always @(posedge rst_n) if (running && !pd)
        start_wake();

    always @(negedge rst_n) if (running) begin
        holding = 1;
        waking = 0;
        measuring = 0;
        if (converting)
            abandoned++;
        converting = 0;
        latches = 0;
        #(CHECK_DELAY) check_now();
    end

    always @(posedge valid) if (running && holding)
        fail("valid rose while held");

    always @(data) if (running && holding && data !== 10'd0)
        fail($sformatf("data took %0d while held", data));

    // No msb or termination driver may be on while the input switches are closed. pd and rst_n
    // move both in one time step, so the check waits 1 ps for the pair to settle.
    wire driver_on = ~&p_pg | |p_ng | ~&n_pg | |n_ng | ~p_pgt | p_ngt | ~n_pgt | n_ngt;

    always @(sample_bottom or driver_on) if (running && sample_bottom !== 1'b0 && driver_on !== 1'b0) begin
        #0.001;
        if (sample_bottom !== 1'b0 && driver_on !== 1'b0)
            fail("an msb driver is on while sample_bottom is asserted");
    end

    // input held at the sampling instant, moved once the input switches have opened
    always @(negedge sample_top) if (running) begin
        if (converting)
            fail("sampled again before the result");
        held_input = live_input;
        held_index = live_index;
        converting = 1;
        if (measuring && sample_pending)
            first_sample();
    end

    always @(negedge sample_bottom) if (running) begin
        #(INPUT_STEP_DELAY);
        live_index = (live_index + 1) % STIMULI;
        live_input = stimulus[live_index];
    end

    // comparator from the weights of the code that the gates present
    always @(posedge latch_clk) if (running) begin
        logic decision;

        decode();
        latches++;
        if (holding)
            fail("latch_clk rose while held");
        if (code_n() !== code_p())
            fail($sformatf("p side code %010b and n side code %010b differ at the latch", code_p(), code_n()));
        decision = dac_level(code_p(), code_n()) > held_input;

        // The preamplifier has no gain until the bias has restarted. Every decision is taken
        // wrong until then, so that a conversion started too early reads a wrong code.
        if ($realtime < bias_ready)
            decision = !decision;
        comp <= #(comp_delay) decision;
    end

    task automatic set_rate(input int mhz);
        clock_mhz = mhz;
        half_period = 500.0 / mhz;
        comp_delay = mhz == 14 ? 20.0 : 10.0;
    endtask

    task automatic stop_clock;
        clock_on = 0;
        @(negedge clk);
    endtask

    // bounded in clock edges, the wake-up count included
    task automatic convert(input int count);
        int target = results + count;
        int edges = 0;

        while (results < target && edges < count * (LAST_CYCLE + 1) + 2 * WAKE_CYCLES) begin
            @(posedge clk);
            edges++;
        end
        #(CHECK_DELAY * 2);
        if (results < target)
            fail($sformatf("%0d of %0d conversions gave no result", target - results, count));
    endtask

    // returns just after the rising edge that starts the given cycle of a conversion
    task automatic wait_cycle(input int which);
        int edges = 0;

        do begin
            @(posedge clk);
            #(CHECK_DELAY / 2.0);
            edges++;
        end while ((holding || cycle != which) && edges < EDGE_LIMIT);
        if (holding || cycle != which)
            fail($sformatf("cycle %0d never came", which));
    endtask

    // pd raised a delay after the rising edge of a cycle and held for a time with the clock running
    task automatic power_down(input int in_cycle, input real delay, input real held);
        wait_cycle(in_cycle);
        #(delay - CHECK_DELAY / 2.0) pd = 1'b1;
        #(held) pd = 1'b0;
        convert(2);
    endtask

    initial begin
        load_tables();
        set_rate(14);
        live_input = stimulus[0];
        held_input = 0.0;
        clock_on = 1;

        // power-up: the bias is taken as starting at the release of rst_n, so a conversion
        // that starts before the count has run reads wrong codes
        repeat (3) @(negedge clk);
        last_data = data;
        running = 1;
        #(CHECK_DELAY);
        rst_n = 1'b1;

        // every input once at 14 MHz
        convert(STIMULI);

        // pd in mid-conversion, in the high and low half, and shorter than a cycle
        power_down(8, 10.0, 700.0);
        power_down(13, 50.0, 300.0);
        power_down(3, 45.0, 1000.0);
        power_down(0, 40.0, 500.0);
        power_down(6, 20.0, 20.0);

        // pd again in the wake-up count
        wait_cycle(10);
        #(12.0) pd = 1'b1;
        #(400.0) pd = 1'b0;
        repeat (20) @(posedge clk);
        #(30.0) pd = 1'b1;
        #(30.0) pd = 1'b0;
        convert(2);

        // the clock stopped in power-down, pd released before it restarts
        wait_cycle(9);
        #(15.0) pd = 1'b1;
        #(100.0) stop_clock();
        #(300.0) check_now();
        pd = 1'b0;
        #(500.0) check_now();
        clock_on = 1;
        convert(2);

        // rst_n in the wake-up count starts it again
        wait_cycle(5);
        #(10.0) pd = 1'b1;
        #(200.0) pd = 1'b0;
        repeat (30) @(posedge clk);
        #(10.0) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(2.0) rst_n = 1'b1;
        convert(2);

        // to 28 MHz in power-down, with the clock stopped
        wait_cycle(5);
        #(10.0) pd = 1'b1;
        #(200.0) stop_clock();
        set_rate(28);
        #(300.0) clock_on = 1;
        repeat (10) @(posedge clk);
        #(7.0) pd = 1'b0;
        convert(STIMULI + 1);

        power_down(8, 5.0, 500.0);
        power_down(13, 12.0, 100.0);
        power_down(4, 3.0, 8.0);

        // reset in mid-conversion at 28 MHz, then the count
        wait_cycle(7);
        #(6.0) rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(4.0) rst_n = 1'b1;
        convert(2);

        #(CHECK_DELAY);
        $display("conversions = %0d", results);
        $display("abandoned = %0d", abandoned);
        $display("wake_ups = %0d", wakes);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
