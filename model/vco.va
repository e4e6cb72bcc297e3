// ------------------------------------------------------------------------------
// vco.va: behavioural model of the maize-tank VCO
// ------------------------------------------------------------------------------
// Continuous time only: phase, envelope and detector are state nodes written
// with ddt, since OpenVAF compiles events (cross, timer, transition) wrongly.
// The defaults come from the model bench at typ (tt, 1.20 V, 27 C) on the
// extracted core; the bench writes each corner's own set over them.

`include "constants.vams"
`include "disciplines.vams"

module vco_model(VDD, VSS, VCTRL, BIAS_EN, OUTP, OUTN, AMP_OK, BIAS_OK);
    inout VDD, VSS, VCTRL, BIAS_EN, OUTP, OUTN, AMP_OK, BIAS_OK;
    electrical VDD, VSS, VCTRL, BIAS_EN, OUTP, OUTN, AMP_OK, BIAS_OK;
    electrical phase, amp, det, bias, flag;

    // ---- tuning curve: tank with a tanh-shaped varactor; model bench, typ ----
    // f = f_mid / sqrt(1 + depth tanh((VCTRL - v_mid) / width))
    parameter real f_mid     = 2.43149e9 from (0:inf);  // Hz at v_mid
    parameter real depth     = 0.08384 from (-1:1);     // varactor swing, share of C
    parameter real v_mid     = 0.5962;                  // V, steepest point
    parameter real width     = 0.3670 from (0:inf);     // V, varactor transition

    // ---- supply pushing; push bench, typ ----
    parameter real kpush     = 49.4e6;                  // Hz/V about vdd_nom
    parameter real vdd_nom   = 1.20 from (0:inf);       // V, supply of the fit
    parameter real vdd_min   = 0.9 from [0:inf);        // V, no start below; estimate, under the 1.14 V minimum

    // ---- buffered output; model bench, typ ----
    parameter real amp_ss    = 0.9917 from (0:inf);     // V peak differential
    parameter real vcm       = 0.6419;                  // V common mode
    parameter real rout      = 50 from (0:inf);         // ohm each side, buffer load order

    // ---- envelope ----
    parameter real tau_start = 0.3347e-9 from (0:inf);  // s, small-signal growth; model bench, typ
    parameter real tau_off   = 1.3e-9 from (0:inf);     // s, tank decay 2 R C, 385 ohm and 1.7 pF
    parameter real seed      = 1e-3 from (0:inf);       // start level, share of amp_ss
    parameter real dead      = 0 from [0:1];            // 1: tank cannot start

    // ---- bias settling after EN; wake bench, typ ----
    parameter real t_settle  = 90e-9 from [0:inf);      // s, EN to the start of growth; 0: none
    parameter real t_flag    = 340e-9 from [0:inf);     // s, EN to BIAS_OK, the flag's hold-off; 0: none
    parameter real t_hold    = 10e-9 from (0:inf);      // s, bias kept through an EN-low gap; estimate

    // ---- amplitude detector; det bench, typ, mean of -20 and 85 C ----
    parameter real th_rise   = 0.586 from (0:inf);      // V peak differential
    parameter real th_fall   = 0.506 from (0:th_rise);  // V peak differential
    parameter real det_lag   = 0.5e-9 from (0:inf);     // s, 0.27 ns hold constant and comparator
    parameter real det_width = 5e-3 from (0:inf);       // V, soft edge of the trip

    // ---- numerics ----
    parameter real en_width  = 0.02 from (0:inf);       // V, soft edge of BIAS_EN
    parameter real steps     = 40 from [8:inf);         // time steps a period
    parameter real t_scale   = 1e-9 from (0:inf);       // F, state node capacitance
    parameter real r_hold    = 1 from (0:inf);          // ohm, phase to zero at the operating point

    real c_share, f, en, settled, rate, flagged, rate_flag, grow, d_level, threshold, target, swing;

    analog begin
        // tank frequency; pushing about the fitted supply
        c_share = 1 + depth * tanh((V(VCTRL, VSS) - v_mid) / width);
        f       = f_mid / sqrt(c_share) + kpush * (V(VDD, VSS) - vdd_nom);

        // bias enable read as a smooth level, off while the supply is too low
        // to run the core (at zero supply BIAS_EN sits at VDD/2 exactly)
        en   = 0.5 * (1 + tanh((V(BIAS_EN, VSS) - 0.5 * V(VDD, VSS)) / en_width))
             * 0.5 * (1 + tanh((V(VDD, VSS) - vdd_min) / en_width));

        // bias settling: the precharged bias nodes reach their running level
        // t_settle after EN, and lose it within t_hold once EN is low, so a
        // short EN-low gap keeps them and a long one starts a full wake
        rate = 0.5 * (1 + tanh((en - V(bias)) / en_width)) * `M_LN2 / max(t_settle, 1e-12)
             + 0.5 * (1 - tanh((en - V(bias)) / en_width)) / t_hold;
        I(bias) <+ t_scale * ddt(V(bias));
        I(bias) <+ -t_scale * (en - V(bias)) * rate;
        settled = (t_settle > 0) ? 0.5 * (1 + tanh((V(bias) - 0.5) / en_width)) : en;
        grow    = en * settled * (1 - dead);

        // bias flag: the hold-off after EN that BIAS_OK waits for, kept and
        // lost with the bias
        rate_flag = 0.5 * (1 + tanh((en - V(flag)) / en_width)) * `M_LN2 / max(t_flag, 1e-12)
                  + 0.5 * (1 - tanh((en - V(flag)) / en_width)) / t_hold;
        I(flag) <+ t_scale * ddt(V(flag));
        I(flag) <+ -t_scale * (en - V(flag)) * rate_flag;
        flagged = (t_flag > 0) ? 0.5 * (1 + tanh((V(flag) - 0.5) / en_width)) : en;

        // phase: d(phase)/dt = 2 pi f
        // The operating point has no time, so phase is held at zero there
        // instead of being left without a DC path.
        I(phase) <+ t_scale * ddt(V(phase));
        if ($abstime > 0)
            I(phase) <+ -t_scale * `M_TWO_PI * f;
        else
            I(phase) <+ V(phase) / r_hold;

        // envelope: logistic growth while enabled, decay otherwise
        // The growth rate never falls under seed / tau_start, so amp_ss is the
        // only operating point with the bias on and the envelope always starts.
        I(amp) <+ t_scale * ddt(V(amp));
        I(amp) <+ -t_scale * (grow * sqrt(V(amp) * V(amp) + pow(seed * amp_ss, 2)) / tau_start
                                   * (1 - V(amp) / amp_ss)
                             - (1 - grow) * V(amp) / tau_off);

        // detector: trip point moves from th_rise to th_fall as its state rises
        d_level   = min(max(V(det), 0), 1);
        threshold = th_rise - (th_rise - th_fall) * d_level;
        target    = en * 0.5 * (1 + tanh((V(amp) - threshold) / det_width));
        I(det) <+ t_scale * ddt(V(det));
        I(det) <+ -t_scale * (target - V(det)) / det_lag;

        // outputs through their resistance
        // BIAS_OK: high once the bias has settled and the flag's hold-off is
        // over; low at once with BIAS_EN, as the bias block's and3 holds it
        swing = 0.5 * max(V(amp), 0) * cos(V(phase));
        I(OUTP, VSS)    <+ (V(OUTP, VSS) - (vcm + swing)) / rout;
        I(OUTN, VSS)    <+ (V(OUTN, VSS) - (vcm - swing)) / rout;
        I(AMP_OK, VSS)  <+ (V(AMP_OK, VSS) - V(VDD, VSS) * d_level) / rout;
        I(BIAS_OK, VSS) <+ (V(BIAS_OK, VSS) - V(VDD, VSS) * en * settled * flagged) / rout;

        $bound_step(1 / (steps * max(abs(f), 1e8)));
    end
endmodule
