// jerstat macro: string DAC, potentiostat OTA and test mux, as equations

`include "constants.vams"
`include "disciplines.vams"

module jerstat(vdd, vss, code0, code1, code2, code3, code4, code5, code6, code7, test_en, ibias, ce, re, tp);
    inout vdd, vss, code0, code1, code2, code3, code4, code5, code6, code7, test_en, ibias, ce, re, tp;
    electrical vdd, vss, code0, code1, code2, code3, code4, code5, code6, code7, test_en, ibias, ce, re, tp;
    electrical drive, dummy;

    // string
    parameter real n_low = 29.0013 from (0:inf);
    parameter real n_total = 313.0026 from (255:inf);

    // code and test pins
    parameter real pin_width = 0.02 from (0:inf);

    // OTA offsets and the pairs' crossover
    parameter real vos_p = -1.006e-4;
    parameter real vos_n = -3.94e-5;
    parameter real n_on = 0.5015 from (0:inf);
    parameter real n_width = 0.0917 from (0:inf);
    parameter real p_off = 0.4501 from (0:inf);
    parameter real p_width = 0.0953 from (0:inf);
    parameter real share_mid = 0.4669 from [0:1];

    // OTA dynamics and drive
    parameter real gain = 6.27e4 from (1:inf);
    parameter real f_unity = 1.359e5 from (0:inf);
    parameter real slew_rate = 1.24e5 from (0:inf);
    parameter real i_source = 58.9e-3 from (0:inf);
    parameter real i_sink = 24.0e-3 from (0:inf);

    // modelling constants, not fitted
    parameter real r_out = 100.0 from (0:inf);
    parameter real knee = 0.02 from (0:inf);
    parameter real r_clamp = 1.0e3 from (0:inf);
    parameter real c_integrator = 1.0e-9 from (0:inf);

    // test mux and dummy electrode, design values at tt
    parameter real r_drive = 900.0 from (0:inf);
    parameter real r_pin = 15.0e3 from (0:inf);
    parameter real r_leg = 200.0e3 from (0:inf);
    parameter real r_keep = 200.0e3 from (0:inf);
    parameter real c_dummy = 20.0e-12 from (0:inf);
    parameter real g_off = 1.0e-12 from [0:inf);

    // per-code string error in units, set by mismatch draws
    `include "tap_error_parameters.vams"

    real supply, half, code, tap_error, tap, test;
    real common, on_n, on_p, share_n, offset, sense;
    real gm_first, i_first, headroom, i_out;

    analog function real threshold;
        input level, width;
        real level, width;
        threshold = 0.5 * (1.0 + tanh(level / width));
    endfunction

    analog function real softplus;
        input x, width;
        real x, width;
        if (x / width > 40.0)
            softplus = x;
        else
            softplus = width * ln(1.0 + exp(x / width));
    endfunction

    analog function real hat;
        input x;
        real x;
        hat = max(0.0, 1.0 - abs(x));
    endfunction

    analog begin
        supply = V(vdd, vss);
        half = 0.5 * supply;

        // code pins
        code = threshold(V(code0, vss) - half, pin_width)
            + 2.0 * threshold(V(code1, vss) - half, pin_width)
            + 4.0 * threshold(V(code2, vss) - half, pin_width)
            + 8.0 * threshold(V(code3, vss) - half, pin_width)
            + 16.0 * threshold(V(code4, vss) - half, pin_width)
            + 32.0 * threshold(V(code5, vss) - half, pin_width)
            + 64.0 * threshold(V(code6, vss) - half, pin_width)
            + 128.0 * threshold(V(code7, vss) - half, pin_width);
        test = threshold(V(test_en, vss) - half, pin_width);

        // string tap
        tap_error = 0.0;
        `include "tap_error_sum.vams"
        tap = supply * (n_low + code + tap_error) / n_total;

        // fb from RE or the dummy node
        sense = (1.0 - test) * V(re, vss) + test * V(dummy, vss);

        // offset, weighted by the pairs' share of the input gm
        common = 0.5 * (tap + sense);
        on_n = threshold(common - n_on, n_width);
        on_p = threshold(supply - p_off - common, p_width);
        share_n = on_n * (1.0 - (1.0 - share_mid) * on_p);
        offset = vos_p + share_n * (vos_n - vos_p);

        // first stage: one pole at f_unity, DC gain, slew limit
        gm_first = c_integrator * `M_TWO_PI * f_unity;
        i_first = c_integrator * slew_rate;
        I(vss, drive) <+ i_first * tanh(gm_first * (tap + offset - sense) / i_first);
        I(drive, vss) <+ c_integrator * ddt(V(drive, vss)) + gm_first / gain * (V(drive, vss) - half);

        // The drive node is clamped at the rails by conductances rather than by limiting its
        // target, so Newton keeps a gradient when the loop starts far from regulation.
        I(drive, vdd) <+ softplus(V(drive, vdd), knee) / r_clamp;
        I(vss, drive) <+ softplus(V(vss, drive), knee) / r_clamp;

        // output stage with its current limits
        headroom = V(drive, vss) - V(ce, vss);
        if (headroom > 0.0)
            i_out = i_source * tanh(headroom / (r_out * i_source));
        else
            i_out = i_sink * tanh(headroom / (r_out * i_sink));
        I(vdd, ce) <+ max(i_out, 0.0);
        I(ce, vss) <+ max(-i_out, 0.0);

        // RE sense carries no current
        I(re, vss) <+ g_off * V(re, vss);

        // dummy electrode, driven from the OTA output in test mode
        I(ce, dummy) <+ (test / r_drive + 1.0 / r_keep + g_off) * V(ce, dummy);
        I(vdd, dummy) <+ (test / r_leg + g_off) * V(vdd, dummy);
        I(dummy, vss) <+ (test / r_leg + g_off) * V(dummy, vss);
        I(dummy, vss) <+ c_dummy * ddt(V(dummy, vss));
        I(dummy, tp) <+ (test / r_pin + g_off) * V(dummy, tp);

        // code, test and bias pins draw no current
        I(code0, vss) <+ g_off * V(code0, vss);
        I(code1, vss) <+ g_off * V(code1, vss);
        I(code2, vss) <+ g_off * V(code2, vss);
        I(code3, vss) <+ g_off * V(code3, vss);
        I(code4, vss) <+ g_off * V(code4, vss);
        I(code5, vss) <+ g_off * V(code5, vss);
        I(code6, vss) <+ g_off * V(code6, vss);
        I(code7, vss) <+ g_off * V(code7, vss);
        I(test_en, vss) <+ g_off * V(test_en, vss);
        I(ibias, vss) <+ g_off * V(ibias, vss);
    end
endmodule
