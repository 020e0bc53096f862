// d_cosim wrapper of the calibration logic: one input and one output vector, in the node order
// of circuit/logic.spice

`timescale 1ns / 1ps

module cal_cosim #(
    parameter int VOTES = 1,
    parameter int TRACK = 128
) (
    input  logic [0:11] in,
    output logic [0:17] out
);

    // The vectors count up from the left, because d_cosim connects its first node to the
    // leftmost bit. Element i of the instance's node lists is then in[i] or out[i].
    logic [5:0] trim, trim_out;
    logic       g16, short_in, swap, en, cal_done, cal_clip;

    cal #(.VOTES(VOTES), .TRACK(TRACK)) logic_core (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .cal       (in[2]),
        .range     (in[3]),
        .q         (in[4]),
        .trim_in   ({in[10], in[9], in[8], in[7], in[6], in[5]}),
        .trim_load (in[11]),
        .trim      (trim),
        .g16       (g16),
        .short_in  (short_in),
        .swap      (swap),
        .en        (en),
        .trim_out  (trim_out),
        .cal_done  (cal_done),
        .cal_clip  (cal_clip)
    );

    assign out = {trim[0], trim[1], trim[2], trim[3], trim[4], trim[5], g16, short_in, swap, en,
                  trim_out[0], trim_out[1], trim_out[2], trim_out[3], trim_out[4], trim_out[5],
                  cal_done, cal_clip};

endmodule
