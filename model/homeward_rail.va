`include "constants.vams"
`include "disciplines.vams"

module homeward_rail(vin, vss, en, vref, vout, pg);
    inout vin, vss, en, vref, vout, pg;
    electrical vin, vss, en, vref, vout, pg;
    electrical ea, middle, gate, enable, good, first_lag, second_lag;

    // The defaults are the model bench's fit at tt (signoff sim signoff/homeward_rail.toml model --corner tt).
    // The bench fits every parameter at each corner except enable_width, pg_width, pg_tau and r_pg, which set
    // only how sharply and how fast the enable and power-good states switch.

    // ENABLE
    parameter real enable_tau = 2.99187e-07 from (0:inf);
    parameter real enable_width = 0.05 from (0:inf);

    // ERROR AMPLIFIER
    parameter real gm_ea = 3.64595e-05 from (0:inf);
    parameter real ro_ea = 3.51584e+08 from (0:inf);
    parameter real c_ea = 4.30137e-14 from [0:inf);
    parameter real islew = 5.99699e-06 from (0:inf);
    parameter real ea_tau = 2.62921e-08 from [0:inf);
    parameter real ea_rest = 1.80677 from [0:inf);
    parameter real ea_headroom = 0.0340776 from [0:inf);
    parameter real ea_floor = 0.0977901 from [0:inf);

    // MILLER NETWORK
    parameter real cc = 3.22988e-12 from (0:inf);
    parameter real rz = 15693.8 from (0:inf);

    // BUFFER
    parameter real buffer_shift = 0.659508 from (-inf:inf);
    parameter real buffer_current = 1.97868e-05 from (0:inf);
    parameter real buffer_gm = 0.000258176 from (0:inf);
    parameter real buffer_gain = 0.992773 from (0:1];

    // PASS DEVICE
    parameter real pass_k = 0.0935064 from (0:inf);
    parameter real pass_vth = 0.561771 from (-inf:inf);
    parameter real pass_n = 1.35828 from (0:inf);
    parameter real pass_theta = 1.58234e-15 from [0:inf);
    parameter real pass_lambda = 0.104945 from [0:inf);
    parameter real c_gate_low = 2.19299e-12 from [0:inf);
    parameter real c_gate_high = 4.19689e-12 from [0:inf);
    parameter real c_gate_centre = 0.610062 from (-inf:inf);
    parameter real c_gate_width = 0.0635979 from (0:inf);
    parameter real c_gate_drain = 5.57912e-13 from [0:inf);

    // OUTPUT
    parameter real cout = 1.50793e-10 from (0:inf);
    parameter real ibleed = 4.00695e-05 from [0:inf);
    parameter real bleed_knee = 0.150481 from (0:inf);
    parameter real r_divider = 239623 from (0:inf);
    parameter real ratio_fb = 0.5 from (0:1);

    // POWER GOOD
    parameter real ratio_rise = 0.538461 from (0:1);
    parameter real ratio_fall = 0.615384 from (0:1);
    parameter real pg_width = 2e-3 from (0:inf);
    parameter real pg_tau = 20e-9 from (0:inf);
    parameter real r_pg = 1e3 from (0:inf);

    // SUPPLY
    parameter real iq_on = 5.18159e-05 from [0:inf);
    parameter real iq_off = 2.53671e-11 from [0:inf);

    // The 10 kOhm pull-ups stand for the power-down switches on the amplifier output and the pass gate.
    localparam real g_off = 1e-4;
    localparam real g_clamp = 1e-3;
    localparam real clamp_width = 0.02;
    localparam real enable_centre = 0.9;
    localparam real enable_spread = 0.01;

    real supply, enabled, error, amplifier, scale, follower, source_gate, source_drain, forward, reverse, latched, threshold;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else if (x < -40)
                softplus = exp(x);
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        supply = V(vin, vss);

        // ENABLE STATE
        I(enable, vss) <+ V(enable, vss) - 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / enable_width));
        I(enable, vss) <+ ddt(enable_tau * V(enable, vss));
        enabled = 0.5 * (1 + tanh((V(enable, vss) - enable_centre) / enable_spread));

        // ERROR AMPLIFIER
        // Two equal lags give the delay from VOUT through the divider and the fold.
        error = ratio_fb * V(vout, vss) - V(vref, vss);
        I(first_lag, vss) <+ V(first_lag, vss) - error;
        I(first_lag, vss) <+ ddt(0.5 * ea_tau * V(first_lag, vss));
        I(second_lag, vss) <+ V(second_lag, vss) - V(first_lag, vss);
        I(second_lag, vss) <+ ddt(0.5 * ea_tau * V(second_lag, vss));
        amplifier = enabled * islew * tanh(gm_ea * V(second_lag, vss) / islew);
        I(ea, vss) <+ -amplifier + (V(ea, vss) - ea_rest) / ro_ea;
        I(ea, vss) <+ ddt(c_ea * V(ea, vss));
        I(ea, vss) <+ (1 - enabled) * g_off * V(ea, vin);
        I(ea, vss) <+ g_clamp * clamp_width * softplus((V(ea, vss) - supply + ea_headroom) / clamp_width);
        I(ea, vss) <+ -g_clamp * clamp_width * softplus((ea_floor - V(ea, vss)) / clamp_width);

        // MILLER NETWORK
        I(ea, middle) <+ V(ea, middle) / rz;
        I(middle, vout) <+ ddt(cc * V(middle, vout));

        // BUFFER
        // The follower pulls the gate down about its level shift, and the source pulls it up with
        // buffer_current at most. The conductance about the fitted gate level gives the gain below 1.
        scale = 2 * ln(2) * buffer_gain * buffer_gm / buffer_current;
        follower = buffer_current * softplus(scale * (V(gate, ea) - buffer_shift)) / ln(2);
        I(gate, vss) <+ enabled * (follower - buffer_current);
        I(gate, vss) <+ enabled * (1 - buffer_gain) * buffer_gm * (V(gate, vss) - ea_rest - buffer_shift);
        I(gate, vss) <+ (1 - enabled) * g_off * V(gate, vin);

        // GATE CHARGE
        // The gate-source capacitance rises from c_gate_low to c_gate_high as the channel forms.
        source_gate = V(vin, gate);
        I(vin, gate) <+ ddt(c_gate_low * source_gate
                            + (c_gate_high - c_gate_low) * c_gate_width * softplus((source_gate - c_gate_centre) / c_gate_width));
        I(gate, vout) <+ ddt(c_gate_drain * V(gate, vout));

        // PASS DEVICE
        // The channel-length term takes a smoothed |VSD|, so it stays positive with VOUT above VIN.
        source_drain = V(vin, vout);
        scale = 2 * pass_n * $vt;
        forward = softplus((source_gate - pass_vth) / scale);
        reverse = softplus((source_gate - pass_vth - pass_n * source_drain) / scale);
        I(vin, vout) <+ pass_k * scale * scale * (forward * forward - reverse * reverse)
                        * (1 + pass_lambda * sqrt(source_drain * source_drain + 0.01)) / (1 + pass_theta * scale * forward);

        // OUTPUT
        I(vout, vss) <+ ddt(cout * V(vout, vss));
        I(vout, vss) <+ V(vout, vss) / r_divider;
        I(vout, vss) <+ enabled * ibleed * tanh(V(vout, vss) / bleed_knee);

        // POWER GOOD
        // The threshold steps from the rising to the falling tap as the state passes one half, which holds it there.
        latched = 0.5 * (1 + tanh((V(good, vss) - 0.5) / 0.1));
        threshold = V(vref, vss) * ((1 - latched) / ratio_rise + latched / ratio_fall);
        I(good, vss) <+ V(good, vss) - enabled * 0.5 * (1 + tanh((V(vout, vss) - threshold) / pg_width));
        I(good, vss) <+ ddt(pg_tau * V(good, vss));
        I(pg, vss) <+ (V(pg, vss) - V(good, vss) * supply) / r_pg;

        // SUPPLY
        I(vin, vss) <+ enabled * iq_on + (1 - enabled) * iq_off;
    end
endmodule
