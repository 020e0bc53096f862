// Real-number model of the Cutazi front end. In phi1 (CLK high) OUT is pulled to the OTA's own
// input level VX, and the input plates take INP - INN at the end of the phase, or zero while the
// calibration short is asserted. In phi2 OUT moves to VCM + G (Vin + offset + trim), slew-limited
// and then with one settling pole, where G is Cs/Cf of the range reduced by the finite open-loop
// gain through the feedback factor beta = Cf / (Cs + Cf + Cp).
//
// Plusargs, read at time 0 (units as named):
//   a0=%f          open-loop DC gain, V/V
//   ratio16=%f     Cs/Cf at gain 16
//   ratio4=%f      Cs/Cf at gain 4
//   beta16=%f      feedback factor at gain 16
//   beta4=%f       feedback factor at gain 4
//   vx=%f          OUT level in the auto-zero phase, V
//   vos16_uv=%f    input-referred offset at gain 16 and code 32, uV
//   vos4_uv=%f     input-referred offset at gain 4 and code 32, uV
//   vtrim_uv=%f    trim step at the OTA input, uV per code (negative: a higher code lowers OUT)
//   tau16_ns=%f    settling time constant in phi2 at gain 16, ns
//   tau4_ns=%f     settling time constant in phi2 at gain 4, ns
//   tau_az_ns=%f   settling time constant in phi1, ns
//   slew=%f        slew rate, V/us
//   step_ns=%f     time step of OUT, ns (1 by default; a settled phase reads the same at any step)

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

    // typical values at tt, 1.2 V and 27 C
    real a0        = 24000.0;
    real ratio16   = 16.0;
    real ratio4    = 4.0;
    real beta16    = 0.051;
    real beta4     = 0.171;
    real vx        = 0.6;
    real vos16_uv  = -130.0;
    real vos4_uv   = -120.0;
    real vtrim_uv  = -32.0;
    real tau16_ns  = 78.0;
    real tau4_ns   = 23.0;
    real tau_az_ns = 9.0;
    real slew      = 20.0;
    real step_ns   = 1.0;

    real vin_held;

    // gain of the range in use, and the factor from the OTA input to the amplifier input
    function automatic real closed_gain(input logic gain16);
        real ratio, beta;
        ratio = gain16 ? ratio16 : ratio4;
        beta = gain16 ? beta16 : beta4;
        return ratio / (1.0 + 1.0 / (beta * a0));
    endfunction

    // (Cs + Cf + Cp) / Cs, which is 1 / (beta Cs/Cf)
    function automatic real input_referral(input logic gain16);
        return gain16 ? 1.0 / (beta16 * ratio16) : 1.0 / (beta4 * ratio4);
    endfunction

    initial begin
        void'($value$plusargs("a0=%f", a0));
        void'($value$plusargs("ratio16=%f", ratio16));
        void'($value$plusargs("ratio4=%f", ratio4));
        void'($value$plusargs("beta16=%f", beta16));
        void'($value$plusargs("beta4=%f", beta4));
        void'($value$plusargs("vx=%f", vx));
        void'($value$plusargs("vos16_uv=%f", vos16_uv));
        void'($value$plusargs("vos4_uv=%f", vos4_uv));
        void'($value$plusargs("vtrim_uv=%f", vtrim_uv));
        void'($value$plusargs("tau16_ns=%f", tau16_ns));
        void'($value$plusargs("tau4_ns=%f", tau4_ns));
        void'($value$plusargs("tau_az_ns=%f", tau_az_ns));
        void'($value$plusargs("slew=%f", slew));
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
    always begin : settle
        real target, tau, step, limit;
        #(step_ns);
        if (clk === 1'b0) begin
            target = vcm + closed_gain(g16) * (vin_held + 1e-6 * (g16 ? vos16_uv : vos4_uv)
                     + 1e-6 * vtrim_uv * input_referral(g16) * ($itor(trim) - 32.0));
            tau = g16 ? tau16_ns : tau4_ns;
        end else begin
            target = vx;
            tau = tau_az_ns;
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
