// Calibration search around the real-number model, with a noisy latch

`timescale 1ns / 1ps

module cal_tb;

    localparam real PERIOD = 2000.0;
    localparam real GAIN = 16.0;
    localparam real VCM = 0.6;

    // Offset budget of the trimmed amplifier (design review R3 and C2)
    localparam real SIGMA_LIMIT_LSB = 0.5;
    localparam real MEAN_LIMIT_UV = 19.0;
    localparam real DONE_LIMIT_PERIODS = 300.0;

    // Run settings, from plusargs
    int  runs = 200;
    int  seed = 1;
    // the specification's noise limit at gain 16, so a noisier front end stays inside the case
    real noise_uv = 120.0;
    real latch_offset_mv = 2.0;

    // Design under test
    logic       clk = 1'b0, rst_n = 1'b0, cal = 1'b0, range_pin = 1'b0, q, trim_load = 1'b0;
    logic [5:0] trim_in = 6'd0;
    logic [5:0] trim, trim_out;
    logic       g16, short_in, swap, en, cal_done, cal_clip;

    cal dut (
        .clk, .rst_n, .cal, .range(range_pin), .q, .trim_in, .trim_load,
        .trim, .g16, .short_in, .swap, .en, .trim_out, .cal_done, .cal_clip
    );

    // Amplifier
    // Before the first calibration the bench sets the code itself, with gain 16 and the short
    // forced, to find the true code of the case.
    real        vinp = 0.6, vinn = 0.6, vcm = VCM, out;
    logic       sweeping = 1'b1;
    logic [5:0] sweep_code = 6'd32, applied_code;
    logic       applied_g16, applied_short;

    assign applied_code = sweeping ? sweep_code : trim;
    assign applied_g16 = sweeping | g16;
    assign applied_short = sweeping | short_in;

    cutazi_model amplifier (
        .clk, .vinp, .vinn, .vcm, .g16(applied_g16), .short_in(applied_short), .trim(applied_code),
        .out
    );

    always #(PERIOD / 2) clk = ~clk;

    // Latch
    // OUT is sampled 2 ns before phi2 ends and the decision is valid 30 ns into phi1. While the
    // latch is clocked, q is unknown from 5 ns after the falling edge, so a read outside phi1
    // shows up as an X in the search.
    localparam real SAMPLE_AHEAD = 2.0;

    real    noise_out, latch_offset, seen;
    logic   decision;
    integer noise_seed;

    always @(negedge clk) begin
        if (en)
            q <= #5 1'bx;
        #(PERIOD / 2 - SAMPLE_AHEAD);
        if (en) begin
            seen = swap ? (vcm - out) : (out - vcm);
            seen = seen + latch_offset + noise_out * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
            decision = seen > 0.0;
            q <= #(SAMPLE_AHEAD + 30) decision;
        end
    end

    // Checks
    int failures = 0;

    task automatic check(input bit ok, input string what, input int run);
        if (!ok) begin
            failures++;
            $display("fail %s run=%0d time_ns=%0.1f", what, run, $realtime);
        end
    endtask

    // True code: OUT - VCM at the end of phi2 for every code
    real difference [0:63];
    real true_code, step_out, step_uv;

    task automatic find_true_code;
        int crossing = -1;
        for (int code = 0; code < 64; code++) begin
            @(negedge clk);
            sweep_code = 6'(code);
            #(PERIOD / 2 - SAMPLE_AHEAD);
            difference[code] = out - vcm;
        end
        step_out = (difference[63] - difference[0]) / 63.0;
        for (int code = 0; code < 63; code++)
            if (difference[code] >= 0.0 && difference[code + 1] < 0.0)
                crossing = code;
        if (crossing >= 0)
            true_code = crossing + difference[crossing]
                        / (difference[crossing] - difference[crossing + 1]);
        else if (difference[0] < 0.0)
            true_code = -difference[0] / step_out;
        else
            true_code = 63.0 - difference[63] / step_out;
        step_uv = -step_out / GAIN * 1.0e6;
    endtask

    // Reference search, fed with the latch's own decisions, with the parameters of the design
    int  held_code, first_sum, second_sum;
    bit  clipped, one_clipped;
    real cal_time, done_time, done_periods, done_periods_max = 0.0;

    always @(posedge cal_done)
        done_time = $realtime;

    task automatic trial(input int run, input bit swapped, input int code);
        @(posedge clk);
        #1;
        check(trim == 6'(code), "trial code in phi2", run);
        check(swap == swapped, "swap during a search", run);
        check(short_in && en && g16, "short, latch clock and gain 16 during a search", run);
        check(trim_out == 6'(held_code), "held code kept during a search", run);
        @(negedge clk);
    endtask

    task automatic search(input int run, input bit swapped, output int sum);
        int code = 32;

        // successive approximation
        for (int index = 5; index >= 0; index--) begin
            int ones = 0;
            for (int vote = 0; vote < dut.VOTES; vote++) begin
                trial(run, swapped, code);
                ones += (decision ^ swapped);
            end
            if (ones <= dut.VOTES / 2)
                code &= ~(1 << index);
            if (index > 0)
                code |= 1 << (index - 1);
        end

        // tracking, held at the rails
        sum = 0;
        for (int step = 0; step < dut.TRACK; step++) begin
            trial(run, swapped, code);
            sum += code;
            if (decision ^ swapped)
                code = (code < 63) ? code + 1 : 63;
            else
                code = (code > 0) ? code - 1 : 0;
        end
    endtask

    function automatic bit at_rail(input int sum);
        int rounded = (sum + dut.TRACK / 2) / dut.TRACK;
        return rounded == 0 || rounded == 63;
    endfunction

    // One calibration from the CAL edge to the held code
    task automatic calibrate(input int run, input bit range_level, input bit cal_held);
        int start_code = held_code;

        range_pin = range_level;
        @(negedge clk);
        #(100.0 + 263.0 * (run % 7));
        cal = 1'b1;
        cal_time = $realtime;

        // synchroniser: two falling edges, then the edge is seen
        repeat (2) begin
            @(negedge clk);
            #1;
            check(!short_in && !en && !swap, "short before the CAL edge is synchronised", run);
        end
        @(negedge clk);
        #1;
        check(short_in && en && !swap, "short and latch clock at the third falling edge", run);
        check(!cal_done && !cal_clip, "CAL_DONE and CAL_CLIP cleared", run);
        check(g16 == range_level, "gain 16 waits for the rising edge", run);
        @(posedge clk);
        #1;
        check(g16, "gain 16 forced at the rising edge", run);

        // TRIM_LOAD is ignored while calibrating
        trim_in = 6'(~start_code);
        trim_load = 1'b1;
        if (!cal_held)
            cal = 1'b0;

        // two periods of settling with the held code on the DAC
        @(negedge clk);
        #1;
        check(trim == 6'(start_code) && trim_out == 6'(start_code), "held code while settling", run);
        @(negedge clk);
        #1;
        check(trim == 6'd32 && trim_out == 6'(start_code), "search starts at code 32", run);
        trim_load = 1'b0;

        search(run, 1'b0, first_sum);
        search(run, 1'b1, second_sum);
        held_code = (first_sum + second_sum + dut.TRACK) / (2 * dut.TRACK);
        clipped = at_rail(first_sum) || at_rail(second_sum);
        one_clipped = at_rail(first_sum) != at_rail(second_sum);

        #1;
        check(cal_done, "CAL_DONE after the second search", run);
        done_periods = (done_time - cal_time) / PERIOD;
        if (done_periods > done_periods_max)
            done_periods_max = done_periods;
        check(done_periods <= DONE_LIMIT_PERIODS, "CAL_DONE within 300 periods of CAL", run);
        check(!short_in && !en && !swap, "short, latch clock and swap released", run);
        check(trim_out == 6'(held_code), "rounded mean of both searches held", run);
        check(trim == trim_out, "DAC takes the held code", run);
        check(cal_clip == clipped, "CAL_CLIP matches the searches", run);
        check(g16, "gain 16 kept until the rising edge", run);
        @(posedge clk);
        #1;
        check(g16 == range_level, "RANGE back on the rising edge", run);

        // CAL still high must not start another calibration
        repeat (4) begin
            @(negedge clk);
            #1;
            check(cal_done && !short_in && !en, "no second calibration from a held CAL", run);
            check(trim == 6'(held_code) && trim_out == 6'(held_code), "code held after calibration", run);
        end
        cal = 1'b0;
    endtask

    // RANGE and TRIM_LOAD while idle
    task automatic idle_checks(input int run);
        bit previous_range;

        previous_range = range_pin;
        @(negedge clk);
        range_pin = ~range_pin;
        #(PERIOD / 4);
        check(g16 == previous_range, "g16 holds in phi2 after RANGE moves", run);
        @(posedge clk);
        #1;
        check(g16 == range_pin, "g16 follows RANGE at the rising edge", run);

        trim_in = 6'((run * 29 + 11) % 64);
        trim_load = 1'b1;
        @(negedge clk);
        #1;
        check(trim_out == trim_in && trim == trim_in, "TRIM_LOAD writes the held code", run);
        trim_load = 1'b0;
        trim_in = ~trim_in;
        @(negedge clk);
        #1;
        check(trim_out == ~trim_in, "held code stays after TRIM_LOAD falls", run);
        check(cal_done, "CAL_DONE stays after TRIM_LOAD", run);
        held_code = trim_out;
    endtask

    // Case statistics
    real error_sum = 0.0, error_square = 0.0, error, mean_error, sigma;
    int  clip_runs = 0, one_clip_runs = 0, counted = 0;
    bit  beyond_low, beyond_high, within_range;

    initial begin
        void'($value$plusargs("runs=%d", runs));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise_uv=%f", noise_uv));
        void'($value$plusargs("latch_offset_mv=%f", latch_offset_mv));
        noise_out = GAIN * noise_uv * 1.0e-6;
        latch_offset = latch_offset_mv * 1.0e-3;
        noise_seed = seed;

        find_true_code();
        sweeping = 1'b0;
        $display("transfer true_code=%0.4f step_uv=%0.3f", true_code, step_uv);
        check(step_out < 0.0, "OUT falls as the code rises", -1);
        // Between the two, near a rail, the latch offset moves one search to the rail and not
        // the other, so CAL_CLIP must take either search's clip.
        beyond_low = true_code < -4.0;
        beyond_high = true_code > 67.0;
        within_range = true_code >= 4.0 && true_code <= 59.0;

        // reset, asynchronous
        #(PERIOD / 3);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        #(PERIOD / 8);
        rst_n = 1'b0;
        #1;
        check(trim_out == 6'd32 && trim == 6'd32 && !g16 && !short_in && !swap && !en
              && !cal_done && !cal_clip, "asynchronous reset", -1);
        #(PERIOD / 2);
        rst_n = 1'b1;
        held_code = 32;

        for (int run = 0; run < runs; run++) begin
            noise_seed = seed + 7919 * run;
            calibrate(run, 1'(run % 2), 1'(run % 3 == 0));

            if (within_range) begin
                error = held_code - true_code;
                error_sum += error;
                error_square += error * error;
                counted++;
                check(!cal_clip, "no clip inside the trim range", run);
            end else if (beyond_low || beyond_high) begin
                check(cal_clip, "CAL_CLIP beyond the trim range", run);
                check(held_code == (beyond_low ? 0 : 63), "code at the rail beyond the trim range", run);
            end
            clip_runs += cal_clip;
            one_clip_runs += one_clipped;

            idle_checks(run);
        end

        if (counted > 1) begin
            mean_error = error_sum / counted;
            sigma = $sqrt((error_square - counted * mean_error * mean_error) / (counted - 1));
            $display("case runs=%0d mean_error_uv=%0.3f sigma_lsb=%0.4f clip_runs=%0d done_periods=%0.2f",
                     counted, mean_error * step_uv, sigma, clip_runs, done_periods_max);
            check(sigma <= SIGMA_LIMIT_LSB, "code sigma within 0.5 LSB", -1);
            check(mean_error * step_uv <= MEAN_LIMIT_UV && mean_error * step_uv >= -MEAN_LIMIT_UV,
                  "mean code error within the quantization budget", -1);
        end else begin
            $display("case runs=%0d clip_runs=%0d done_periods=%0.2f", runs, clip_runs, done_periods_max);
            if (!beyond_low && !beyond_high && runs > 0)
                check(one_clip_runs > 0, "one search alone clipped near the rail", -1);
        end
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
