// Offset calibration for the trim DAC. A rising edge on CAL forces gain 16 and the input short,
// waits two clock periods and runs two searches, the second with the latch inputs swapped and its
// decision inverted. Each search sets bits 5 to 0 by successive approximation (VOTES decisions a
// bit), then tracks for TRACK periods, stepping the code by one toward each decision and summing
// it, and the rounded mean of the two searches' mean codes is held. CAL_CLIP rises when either
// mean code rounds to 0 or 63, that is, when a search ended against a rail.

`timescale 1ns / 1ps

module cal #(
    parameter int VOTES = 1,
    parameter int TRACK = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       range,
    input  logic       q,
    input  logic [5:0] trim_in,
    input  logic       trim_load,
    output logic [5:0] trim,
    output logic       g16,
    output logic       short_in,
    output logic       swap,
    output logic       en,
    output logic [5:0] trim_out,
    output logic       cal_done,
    output logic       cal_clip
);

    localparam int VOTE_BITS = $clog2(VOTES + 1);
    localparam int TRACK_BITS = $clog2(TRACK);
    localparam int SUM_BITS = TRACK_BITS + 6;
    localparam int WAIT_PERIODS = 2;

    // The mean code is a shift of the sum only for a power of two
    if (TRACK < 2 || (TRACK & (TRACK - 1)) != 0)
        $error("TRACK must be a power of two, at least 2");

    typedef enum logic [1:0] {IDLE, SETTLE, SAR, TRACKING} state_t;

    state_t                 state;
    logic [2:0]             cal_sync;
    logic [1:0]             wait_count;
    logic                   second;
    logic [2:0]             bit_index;
    logic [VOTE_BITS-1:0]   vote_count, ones;
    logic [TRACK_BITS-1:0]  track_count;
    logic [SUM_BITS-1:0]    sum, first_sum;
    logic [5:0]             code;

    // The DAC sees the trial code while a search runs and the held code otherwise
    assign trim = (state == SAR || state == TRACKING) ? code : trim_out;

    // Decision for the current trial, inverted in the swapped search
    logic high, high_total;
    assign high = q ^ second;
    assign high_total = (ones + VOTE_BITS'(high)) > VOTE_BITS'(VOTES / 2);

    // Trial code once the current bit is decided
    // A higher code steers more current to the DAC's outa (the OTA's trima) and lowers OUT, so a
    // bit is kept when OUT was above VCM. Swapping outa and outb at the DAC reverses this.
    logic [5:0] decided;
    always_comb begin
        decided = code;
        if (!high_total)
            decided[bit_index] = 1'b0;
    end

    // Tracking step, held at the rails
    logic [5:0] stepped;
    always_comb begin
        if (high)
            stepped = (code == 6'd63) ? code : code + 6'd1;
        else
            stepped = (code == 6'd0) ? code : code - 6'd1;
    end

    // Sum of the search with the current trial, its rounded mean, and the held code
    logic [SUM_BITS-1:0] total;
    logic [5:0]          mean_code, held;
    logic [SUM_BITS:0]   both;
    logic                at_rail;
    assign total = sum + SUM_BITS'(code);
    assign mean_code = 6'((total + SUM_BITS'(TRACK / 2)) >> TRACK_BITS);
    assign at_rail = (mean_code == 6'd0) || (mean_code == 6'd63);
    assign both = {1'b0, first_sum} + {1'b0, total} + (SUM_BITS + 1)'(TRACK);
    assign held = 6'(both >> (TRACK_BITS + 1));

    // CAL synchroniser and edge detect
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            cal_sync <= '0;
        else
            cal_sync <= {cal_sync[1:0], cal};

    // Search runs on the falling edge, so a code is applied in phi2 and the latch decision
    // from the phi1 before it is taken while it is still held.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            wait_count  <= '0;
            second      <= 1'b0;
            bit_index   <= 3'd5;
            vote_count  <= '0;
            ones        <= '0;
            track_count <= '0;
            sum         <= '0;
            first_sum   <= '0;
            code        <= 6'd32;
            trim_out    <= 6'd32;
            short_in    <= 1'b0;
            swap        <= 1'b0;
            en          <= 1'b0;
            cal_done    <= 1'b0;
            cal_clip    <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (cal_sync[1] && !cal_sync[2]) begin
                        state      <= SETTLE;
                        wait_count <= '0;
                        short_in   <= 1'b1;
                        en         <= 1'b1;
                        swap       <= 1'b0;
                        cal_done   <= 1'b0;
                        cal_clip   <= 1'b0;
                    end else if (trim_load) begin
                        trim_out <= trim_in;
                    end
                end

                SETTLE: begin
                    wait_count <= wait_count + 1'b1;
                    if (wait_count == WAIT_PERIODS - 1) begin
                        state      <= SAR;
                        second     <= 1'b0;
                        bit_index  <= 3'd5;
                        vote_count <= '0;
                        ones       <= '0;
                        code       <= 6'd32;
                    end
                end

                SAR: begin
                    if (vote_count != VOTE_BITS'(VOTES - 1)) begin
                        vote_count <= vote_count + 1'b1;
                        ones       <= ones + VOTE_BITS'(high);
                    end else begin
                        vote_count <= '0;
                        ones       <= '0;
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 1'b1;
                            code      <= decided | (6'd1 << (bit_index - 3'd1));
                        end else begin
                            state       <= TRACKING;
                            code        <= decided;
                            track_count <= '0;
                            sum         <= '0;
                        end
                    end
                end

                TRACKING: begin
                    track_count <= track_count + 1'b1;
                    sum         <= total;
                    code        <= stepped;
                    if (track_count == TRACK_BITS'(TRACK - 1)) begin
                        if (!second) begin
                            state      <= SAR;
                            first_sum  <= total;
                            second     <= 1'b1;
                            swap       <= 1'b1;
                            bit_index  <= 3'd5;
                            code       <= 6'd32;
                            cal_clip   <= at_rail;
                        end else begin
                            state    <= IDLE;
                            second   <= 1'b0;
                            trim_out <= held;
                            short_in <= 1'b0;
                            swap     <= 1'b0;
                            en       <= 1'b0;
                            cal_done <= 1'b1;
                            cal_clip <= cal_clip || at_rail;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Gain 16 moves on the rising edge so the range switches change only in phi1
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            g16 <= 1'b0;
        else
            g16 <= range || short_in;

endmodule
