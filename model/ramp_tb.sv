// Model bench: the transistor ramp replayed on cutazi_model, OUT printed before each phi2 ends

`timescale 1ns / 1ps

module ramp_tb;

    // Same clock as the ngspice benches: low from 0, high (phi1) from 500 ns, 2 us period.
    // The edge instants are the 50 % points of the bench's 1 ns edges.
    localparam real HALF_PERIOD = 1000.0;
    localparam real FIRST_RISE = 500.5;
    localparam real SAMPLE_LEAD = 20.0;

    logic       clk = 1'b0;
    real        vinp, vinn, vcm, out;
    logic       g16 = 1'b1;
    logic [5:0] trim = 6'd32;

    cutazi_model dut (.clk(clk), .vinp(vinp), .vinn(vinn), .vcm(vcm), .g16(g16), .short_in(1'b0),
                      .trim(trim), .out(out));

    string ramp_name, samples_name, wave_name;
    int    ramp_file, samples_file, wave_file, code, gain16, count;
    real   stop_ns, when, level_p, level_n, wave_from_ns, wave_to_ns;

    // clock
    initial begin
        #(FIRST_RISE);
        forever begin
            clk = 1'b1;
            #(HALF_PERIOD);
            clk = 1'b0;
            #(HALF_PERIOD);
        end
    end

    // OUT just before every rising edge
    initial begin
        #(FIRST_RISE + HALF_PERIOD * 2.0 - SAMPLE_LEAD);
        forever begin
            if (samples_file != 0)
                $fdisplay(samples_file, "%.3f %.9f", $realtime, out);
            #(HALF_PERIOD * 2.0);
        end
    end

    // OUT every nanosecond from wave_from_ns to wave_to_ns, when a wave file is named. A window
    // that starts half a nanosecond off the model's steps keeps each reading clear of an update.
    initial begin
        if ($value$plusargs("wave=%s", wave_name)) begin
            if (!$value$plusargs("wave_from_ns=%f", wave_from_ns) || !$value$plusargs("wave_to_ns=%f", wave_to_ns)
                || wave_to_ns <= wave_from_ns) begin
                $display("ramp_tb: a wave file needs wave_from_ns and a later wave_to_ns");
                $fatal(1);
            end
            wave_file = $fopen(wave_name, "w");
            if (wave_file == 0) begin
                $display("ramp_tb: cannot open %s", wave_name);
                $fatal(1);
            end
            $fdisplay(wave_file, "time_ns out");
            #(wave_from_ns);
            while ($realtime <= wave_to_ns) begin
                $fdisplay(wave_file, "%.3f %.9f", $realtime, out);
                #1.0;
            end
            $fclose(wave_file);
        end
    end

    // Input levels from the ramp file, one line a change: time in ns, INP and INN in volts.
    // The first line must be at time 0.
    initial begin
        vcm = 0.6;
        code = 32;
        gain16 = 1;
        stop_ns = 0.0;
        if (!$value$plusargs("ramp=%s", ramp_name) || !$value$plusargs("samples=%s", samples_name)
            || !$value$plusargs("stop_ns=%f", stop_ns)) begin
            $display("ramp_tb: ramp, samples and stop_ns plusargs are required");
            $fatal(1);
        end
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("g16=%d", gain16));
        void'($value$plusargs("vcm=%f", vcm));
        trim = code[5:0];
        g16 = gain16[0];

        ramp_file = $fopen(ramp_name, "r");
        samples_file = $fopen(samples_name, "w");
        if (ramp_file == 0 || samples_file == 0) begin
            $display("ramp_tb: cannot open %s or %s", ramp_name, samples_name);
            $fatal(1);
        end
        $fdisplay(samples_file, "time_ns out");

        while ($fscanf(ramp_file, "%f %f %f\n", when, level_p, level_n) == 3) begin
            if (when > $realtime)
                #(when - $realtime);
            vinp = level_p;
            vinn = level_n;
            count = count + 1;
        end
        if (count == 0) begin
            $display("ramp_tb: no levels in %s", ramp_name);
            $fatal(1);
        end
        #(stop_ns - $realtime);
        $fclose(samples_file);
        $finish;
    end

endmodule
