`include "constants.vams"
`include "disciplines.vams"

module homeward_rail(vin, vss, en, vref, vout, pg);
    inout vin, vss, en, vref, vout, pg;
    electrical vin, vss, en, vref, vout, pg;
    electrical ea, middle, gate, enable, good, first_lag, second_lag;
    electrical feed, couple, droop_mirror, release_mirror, ready, arm;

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

    // LINE FEED-FORWARD
    parameter real cff = 2.4e-12 from [0:inf);
    parameter real ff_sink = 1e-6 from (0:inf);
    parameter real ff_slope = 0.05 from (0:inf);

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

    // BOOST
    parameter real c_couple = 4.4e-12 from [0:inf);
    parameter real c_boost_gate = 1e-13 from [0:inf);
    parameter real droop_specific = 1.6e-5 from (0:inf);
    parameter real droop_pinch = 1.05 from (-inf:inf);
    parameter real droop_slope = 0.038 from (0:inf);
    parameter real droop_theta = 10 from [0:inf);
    parameter real release_specific = 5.7e-7 from (0:inf);
    parameter real release_pinch = 1.11 from (-inf:inf);
    parameter real release_slope = 0.094 from (0:inf);
    parameter real release_theta = 0.033 from [0:inf);
    parameter real droop_gain = 17 from [0:inf);
    parameter real droop_limit = 2e-6 from (0:inf);
    parameter real droop_keep = 1.75 from [0:inf);
    parameter real droop_lag = 17e-9 from [0:inf);
    parameter real release_gain = 160 from [0:inf);
    parameter real release_limit = 2.9e-6 from (0:inf);
    parameter real release_keep = 2.5 from [0:inf);
    parameter real release_lag = 36e-9 from [0:inf);
    parameter real limit_sharpness = 1.5 from (0:inf);
    parameter real dead_width = 1.7e-9 from (0:inf);
    parameter real cascode_specific = 7.3e-6 from (0:inf);
    parameter real cascode_pinch = 0.83 from (-inf:inf);
    parameter real cascode_slope = 0.086 from (0:inf);
    parameter real cascode_sharpness = 5 from (0:inf);
    parameter real release_conductance = 2.4e-3 from (0:inf);
    parameter real headroom_sharpness = 2 from (0:inf);
    parameter real ready_vsg = 0.4 from (-inf:inf);
    parameter real arm_delay = 3e-6 from (0:inf);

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
    localparam real ready_width = 0.01;
    localparam real current_scale = 1e-4;

    real supply, enabled, error, amplifier, scale, follower, source_gate, source_drain, forward, reverse, latched, threshold;
    real held, armed, droop_leg, release_leg;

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

    // A common-gate leg from its overdrive, square-law above weak inversion and flattened by theta
    analog function real leg;
        input overdrive, specific, slope, theta;
        real overdrive, specific, slope, theta, level;
        begin
            level = softplus(overdrive / slope);
            leg = specific * level * level / (1 + theta * level);
        end
    endfunction

    // The current, held under limit with a corner as sharp as sharpness
    analog function real limited;
        input current, limit, sharpness;
        real current, limit, sharpness;
        begin
            limited = current / pow(1 + pow(abs(current) / (limit + 1e-18), sharpness), 1 / sharpness);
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

        // LINE FEED-FORWARD
        // Cff moves feed, the source of a common-gate device that takes the sink's current from the
        // amplifier output at rest, so a rise of VIN leaves the output that much less sunk, up to the
        // sink's current. The push copy on the load side returns the rest current. feed sits at 0 V at
        // rest. The second path of the circuit, Crise through its diode, is not modelled.
        I(vin, feed) <+ ddt(cff * V(vin, feed));
        I(feed, vss) <+ enabled * ff_sink;
        I(ea, feed) <+ enabled * ff_sink * pow(softplus(-V(feed, vss) / ff_slope) / ln(2), 2);
        I(ea, vss) <+ -enabled * ff_sink;
        I(feed, vss) <+ (1 - enabled) * g_off * V(feed, vss);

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

        // BOOST PAIR
        // The coupling node is parked at VSS in power-down. The droop leg feeds it from VIN's side
        // and the release leg drains it, so a fall of VOUT raises the droop leg and a rise the release leg.
        I(vout, couple) <+ ddt(c_couple * V(vout, couple));
        droop_leg = enabled * leg(droop_pinch - V(couple, vss), droop_specific, droop_slope, droop_theta);
        release_leg = enabled * leg(V(couple, vss) - release_pinch, release_specific, release_slope, release_theta);
        I(couple, vss) <+ release_leg - droop_leg;
        I(couple, vss) <+ (1 - enabled) * g_off * V(couple, vss);

        // READY
        // The pgood hold releases once the pass gate sits ready_vsg below VIN, and then holds until power-down.
        held = 0.5 * (1 + tanh((V(ready, vss) - 0.5) / 0.1));
        I(ready, vss) <+ V(ready, vss)
                         - enabled * (1 - (1 - 0.5 * (1 + tanh((source_gate - ready_vsg) / ready_width))) * (1 - held));
        I(ready, vss) <+ ddt(pg_tau * V(ready, vss));

        // RELEASE ARMING
        // From ready, arm charges at a constant rate and passes 1 after arm_delay, which arms the release
        // path. It stops at 1.2 and empties within nanoseconds once ready falls.
        I(arm, vss) <+ ddt(arm_delay * V(arm, vss));
        I(arm, vss) <+ -held * tanh((1.2 - V(arm, vss)) / 0.05) + (1 - held) * V(arm, vss) * 1000;
        armed = 0.5 * (1 + tanh((V(arm, vss) - 1) / 0.02));

        // BOOST PATHS
        // Each leg is copied against the other, so its path stays off inside a dead zone, and its copy
        // is capped by a limit current. The output mirrors' gates lag by droop_lag and release_lag, and
        // their states hold the path currents over current_scale. The hold shorts the droop path until
        // ready and the release path until armed.
        I(droop_mirror, vss) <+ V(droop_mirror, vss) - held * droop_gain / current_scale
                                * dead_width * softplus((limited(droop_leg, droop_limit, limit_sharpness)
                                                         - droop_keep * release_leg) / dead_width);
        I(droop_mirror, vss) <+ ddt(droop_lag * V(droop_mirror, vss));
        I(release_mirror, vss) <+ V(release_mirror, vss) - armed * release_gain / current_scale
                                  * dead_width * softplus((limited(release_leg, release_limit, limit_sharpness)
                                                           - release_keep * droop_leg) / dead_width);
        I(release_mirror, vss) <+ ddt(release_lag * V(release_mirror, vss));

        // BOOST OUTPUTS
        // The droop cascode passes less the lower the gate sits, and the release output loses its
        // headroom as the gate nears VIN.
        I(gate, vss) <+ limited(current_scale * V(droop_mirror, vss),
                                leg(cascode_pinch - source_gate, cascode_specific, cascode_slope, 0), cascode_sharpness);
        I(vin, gate) <+ limited(current_scale * V(release_mirror, vss),
                                release_conductance * 0.002 * softplus(source_gate / 0.002), headroom_sharpness);
        I(vin, gate) <+ ddt(c_boost_gate * source_gate);

        // OUTPUT
        I(vout, vss) <+ ddt(cout * V(vout, vss));
        I(vout, vss) <+ V(vout, vss) / r_divider;
        I(vout, vss) <+ enabled * ibleed * tanh(V(vout, vss) / bleed_knee);

        // POWER GOOD
        // The threshold steps from the rising to the falling tap as the state passes one half, which holds it there.
        latched = 0.5 * (1 + tanh((V(good, vss) - 0.5) / 0.1));
        threshold = V(vref, vss) * ((1 - latched) / ratio_rise + latched / ratio_fall);
        I(good, vss) <+ V(good, vss) - held * 0.5 * (1 + tanh((V(vout, vss) - threshold) / pg_width));
        I(good, vss) <+ ddt(pg_tau * V(good, vss));
        I(pg, vss) <+ (V(pg, vss) - V(good, vss) * supply) / r_pg;

        // SUPPLY
        I(vin, vss) <+ enabled * iq_on + (1 - enabled) * iq_off;
    end
endmodule
