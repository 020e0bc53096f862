// Reset of the calibration logic with every input unknown

`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'bx, rst_n = 1'bx, cal = 1'bx, range_pin = 1'bx, q = 1'bx, trim_load = 1'bx;
    logic [5:0] trim_in = 6'bx;
    logic [5:0] trim, trim_out;
    logic       g16, short_in, swap, en, cal_done, cal_clip;

    cal dut (
        .clk, .rst_n, .cal, .range(range_pin), .q, .trim_in, .trim_load,
        .trim, .g16, .short_in, .swap, .en, .trim_out, .cal_done, .cal_clip
    );

    logic [17:0] outputs, unknown = '0;
    assign outputs = {trim, g16, short_in, swap, en, trim_out, cal_done, cal_clip};

    task automatic sample;
        for (int index = 0; index < 18; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown[index] = 1'b1;
    endtask

    // Reset is asserted with the clock unknown, then held while the clock runs and every other
    // input stays unknown.
    initial begin
        #100;
        rst_n = 1'b0;
        #10;
        sample();
        repeat (4) begin
            #490 clk = 1'b0;
            #10 sample();
            #990 clk = 1'b1;
            #10 sample();
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
