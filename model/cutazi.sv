// Real-number model of the Cutazi front end. In phi1 (CLK high) OUT is pulled to the OTA's own
// input level VX, and the input plates take INP - INN at the end of the phase, or zero while the
// calibration short is asserted. In phi2 OUT moves to VCM + G (Vin + offset) plus the trim, first
// at the slew limit of the range and then with one settling pole.
//
// G comes from the charge that phi1 leaves on X, on Y and on the two input plates, which phi2
// joins. For each volt of INP - INN, X and Y move together by u, the plates by b and OUT by g:
//
//   X:      (cs + cf + cx) u - cs b - cf g    = -cs_sample / 2
//   Y:      (csn + cyo + cy) u - csn b - cyo g = csn_sample / 2
//   plates: (cs + csn + cb) b - (cs + csn) u  = (cs_sample - csn_sample) / 2
//
// and G = g / (1 + 1 / (beta A0)). With matched X and Y networks each half gives Cs / 2Cf and
// G is Cs/Cf. Capacitance on X beyond Cs and Cf that Y does not have raises G, and the same
// on Y lowers it.
//
// Plusargs, read at time 0, with the model bench's run that gives each:
//   a0=%f             open-loop DC gain in auto-zero, V/V (gain run)
//   beta16=%f         feedback factor, (X - Y) over OUT in phi2, gain 16 (gain run)
//   beta4=%f          the same at gain 4
//   cs_ff=%f          X to the joined input plates in phi2, fF (capacitor run, as every _ff)
//   csn_ff=%f         Y to the joined input plates in phi2
//   cb_ff=%f          joined input plates to every fixed node (anchors, switches, wiring)
//   cs_sample_ff=%f   X to the INP plate less X to the INN plate, in phi1
//   csn_sample_ff=%f  Y to the INN plate less Y to the INP plate, in phi1
//   cf16_ff=%f        X to OUT at gain 16 (Cfx and wiring)
//   cf4_ff=%f         X to OUT at gain 4
//   cyo16_ff=%f       Y to OUT at gain 16 (wiring)
//   cyo4_ff=%f        Y to OUT at gain 4
//   cx16_ff=%f        X to fixed nodes while X and Y move together, gain 16 (OTA input, S3, wiring)
//   cx4_ff=%f         the same at gain 4, with the joined Cfx units' own parasitics
//   cy16_ff=%f        Y to fixed nodes while X and Y move together, gain 16 (Cfy, OTA input, S3b)
//   cy4_ff=%f         the same at gain 4
//   vx=%f             OUT level in the auto-zero phase, V (offset run)
//   vos16_uv=%f       input-referred offset at gain 16 and code 32, uV (offset run)
//   vos4_uv=%f        input-referred offset at gain 4 and code 32, uV (offset run)
//   vtrim_uv=%f       trim step at the OTA input, uV per code, negative when a higher code lowers
//                     OUT (trim run)
//   tau16_ns=%f       settling time constant in phi2 at gain 16, ns (step run, as every tau and slew)
//   tau4_ns=%f        settling time constant in phi2 at gain 4, ns
//   tau_az_ns=%f      settling time constant in phi1, ns
//   slew16=%f         slew rate in phi2 at gain 16, V/us
//   slew4=%f          slew rate in phi2 at gain 4, V/us
//   slew_az=%f        slew rate in phi1, V/us
//   step_ns=%f        time step of OUT, ns (1 by default; a settled phase reads the same at any step)

`timescale 1ns / 1ps

module cutazi_model (
    input  logic       clk,
    input  real        vinp,
    input  real        vinn,
    input  real        vcm,
    input  logic       g16,
    input  logic       short_in,
    input  logic [5:0] trim,
    output real        out
);

    // typical values, from the model bench at tt (extracted core)
    real a0            = 24432.0;
    real beta16        = 0.050772;
    real beta4         = 0.17136;
    real cs_ff         = 3222.16;
    real csn_ff        = 3223.52;
    real cb_ff         = 1106.97;
    real cs_sample_ff  = 3219.71;
    real csn_sample_ff = 3219.49;
    real cf16_ff       = 203.693;
    real cf4_ff        = 810.974;
    real cyo16_ff      = 0.809;
    real cyo4_ff       = 4.871;
    real cx16_ff       = 404.83;
    real cx4_ff        = 504.94;
    real cy16_ff       = 584.05;
    real cy4_ff        = 1286.67;
    real vx            = 0.59999;
    real vos16_uv      = -128.83;
    real vos4_uv       = -118.84;
    real vtrim_uv      = -32.44;
    real tau16_ns      = 77.79;
    real tau4_ns       = 23.40;
    real tau_az_ns     = 7.49;
    real slew16        = 7.11;
    real slew4         = 20.47;
    real slew_az       = 100.2;
    real step_ns       = 1.0;

    real vin_held;

    // gain of a range with infinite A0, from the charge equations above
    function automatic real ideal_gain(input logic gain16);
        real cf, cyo, cx, cy, share, x_u, x_q, y_u, y_q;
        cf = gain16 ? cf16_ff : cf4_ff;
        cyo = gain16 ? cyo16_ff : cyo4_ff;
        cx = gain16 ? cx16_ff : cx4_ff;
        cy = gain16 ? cy16_ff : cy4_ff;

        // plates: b = share ((cs + csn) u + (cs_sample - csn_sample) / 2)
        share = 1.0 / (cs_ff + csn_ff + cb_ff);

        // X and Y with b put in: x_u u - cf g = x_q and y_u u - cyo g = y_q
        x_u = cs_ff + cf + cx - cs_ff * (cs_ff + csn_ff) * share;
        x_q = -cs_sample_ff / 2.0 + cs_ff * share * (cs_sample_ff - csn_sample_ff) / 2.0;
        y_u = csn_ff + cyo + cy - csn_ff * (cs_ff + csn_ff) * share;
        y_q = csn_sample_ff / 2.0 + csn_ff * share * (cs_sample_ff - csn_sample_ff) / 2.0;
        return (x_u * y_q - y_u * x_q) / (y_u * cf - x_u * cyo);
    endfunction

    // finite-gain factor of a range
    function automatic real loop_factor(input logic gain16);
        return 1.0 / (1.0 + 1.0 / ((gain16 ? beta16 : beta4) * a0));
    endfunction

    initial begin
        void'($value$plusargs("a0=%f", a0));
        void'($value$plusargs("beta16=%f", beta16));
        void'($value$plusargs("beta4=%f", beta4));
        void'($value$plusargs("cs_ff=%f", cs_ff));
        void'($value$plusargs("csn_ff=%f", csn_ff));
        void'($value$plusargs("cb_ff=%f", cb_ff));
        void'($value$plusargs("cs_sample_ff=%f", cs_sample_ff));
        void'($value$plusargs("csn_sample_ff=%f", csn_sample_ff));
        void'($value$plusargs("cf16_ff=%f", cf16_ff));
        void'($value$plusargs("cf4_ff=%f", cf4_ff));
        void'($value$plusargs("cyo16_ff=%f", cyo16_ff));
        void'($value$plusargs("cyo4_ff=%f", cyo4_ff));
        void'($value$plusargs("cx16_ff=%f", cx16_ff));
        void'($value$plusargs("cx4_ff=%f", cx4_ff));
        void'($value$plusargs("cy16_ff=%f", cy16_ff));
        void'($value$plusargs("cy4_ff=%f", cy4_ff));
        void'($value$plusargs("vx=%f", vx));
        void'($value$plusargs("vos16_uv=%f", vos16_uv));
        void'($value$plusargs("vos4_uv=%f", vos4_uv));
        void'($value$plusargs("vtrim_uv=%f", vtrim_uv));
        void'($value$plusargs("tau16_ns=%f", tau16_ns));
        void'($value$plusargs("tau4_ns=%f", tau4_ns));
        void'($value$plusargs("tau_az_ns=%f", tau_az_ns));
        void'($value$plusargs("slew16=%f", slew16));
        void'($value$plusargs("slew4=%f", slew4));
        void'($value$plusargs("slew_az=%f", slew_az));
        void'($value$plusargs("step_ns=%f", step_ns));
        if (step_ns <= 0.0) begin
            $display("cutazi_model: step_ns must be positive");
            $fatal(1);
        end
        vin_held = 0.0;
        out = vx;
    end

    // input plates sampled as phi1 ends
    always @(negedge clk)
        vin_held = short_in ? 0.0 : vinp - vinn;

    // OUT on a fixed time step toward the target of the phase, slew-limited, then one pole
    // The trim acts at the OTA input, so it reaches OUT through 1 / beta and not through G.
    always begin : settle
        real target, tau, slew, step, limit;
        #(step_ns);
        if (clk === 1'b0) begin
            target = vcm + loop_factor(g16) * (ideal_gain(g16) * (vin_held + 1e-6 * (g16 ? vos16_uv : vos4_uv))
                     + 1e-6 * vtrim_uv * ($itor(trim) - 32.0) / (g16 ? beta16 : beta4));
            tau = g16 ? tau16_ns : tau4_ns;
            slew = g16 ? slew16 : slew4;
        end else begin
            target = vx;
            tau = tau_az_ns;
            slew = slew_az;
        end
        step = (target - out) * (1.0 - $exp(-step_ns / tau));
        limit = slew * 1e-3 * step_ns;
        if (step > limit)
            step = limit;
        else if (step < -limit)
            step = -limit;
        out = out + step;
    end

endmodule
