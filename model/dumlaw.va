`include "constants.vams"
`include "disciplines.vams"

module dumlaw_model(vdd, vss, inp, inn, iref, vout, vcm, en);
    inout vdd, vss, inp, inn, iref, vout, vcm, en;
    electrical vdd, vss, inp, inn, iref, vout, vcm, en;
    electrical ca_p, ca_n, vo, flt_1, flt_2;

    // charge amplifier
    parameter real vx = 0.9 from [0:inf);
    parameter real gin = 1 from (0:inf);
    parameter real cf = 1.8e-12 from (0:inf);
    parameter real rf = 1.4e6 from (0:inf);
    parameter real eps_ca = 0.01 from [0:1);

    // detector
    parameter real ka = 0.88 * 13 / 4 from (0:inf);
    parameter real e0 = 1e-4;
    parameter real gl = 8.33e5 from (0:inf);   // 3 us small-signal time constant at Vo = 0.2 V
    parameter real vclamp = -8e-3 from (-inf:0];

    // filter and outputs
    parameter real f0 = 106e3 from (0:inf);
    parameter real qf = 0.6 from (0:inf);
    parameter real vos = 0;
    parameter real dcm = 0;                    // detector output common mode (cm) against vcm
    parameter real vcm0 = 0.85 from (0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real idd = 0;
    parameter real idd_off = 0;                // supply current with en low
    parameter real g_off = 1e6 from (0:inf);   // rate at which the detector state discharges with en low

    // integrator states are scaled to carry tens of uA, far above the 1 pA abstol
    localparam real cm_scale = 1e-9;
    localparam real cs_scale = 1e-9;

    // polarity clamp: 10 V of gain over a 0.5 mV knee holds Vo within about 1 mV of vclamp
    // and leaks below 1e-9 V^2 at Vo = 0. The square term keeps it ahead of Vo^2 far below
    // zero, because a linear clamp left a false operating point near -10 V that the DC
    // solution landed on.
    localparam real clamp_gain = 10;
    localparam real clamp_knee = 0.5e-3;

    localparam real iref_nominal = 10e-6;

    // en threshold at half the supply, 20 mV wide
    localparam real en_width = 20e-3;
    localparam real r_off = 1.4e6;

    real i_p, i_n, v, rate, below, depth, clamp, w0, on;

    analog begin
        on = 1 / (1 + exp(-(V(en, vss) - V(vdd, vss) / 2) / en_width));

        // virtual grounds and charge amplifier; with en low the inputs see rf to the grounded outputs
        i_p = on * gin * (V(inp, vss) - vx);
        i_n = on * gin * (V(inn, vss) - vx);
        I(inp, vss) <+ i_p + (1 - on) * V(inp, vss) / r_off;
        I(inn, vss) <+ i_n + (1 - on) * V(inn, vss) / r_off;
        I(ca_p, vss) <+ cf * ddt(V(ca_p, vss)) + V(ca_p, vss) / rf - i_p;
        I(ca_n, vss) <+ cf * ddt(V(ca_n, vss)) + V(ca_n, vss) / rf - i_n;
        v = (1 - eps_ca) * (V(ca_p, vss) - V(ca_n, vss)) / 2;

        // matched square-law loop, integrating error amplifier
        below = (vclamp - V(vo, vss)) / clamp_knee;
        depth = clamp_knee * (max(below, 0) + ln(1 + exp(-abs(below))));
        clamp = depth * (clamp_gain + depth);
        rate = on * gl * (ka * ka * v * v + e0 - V(vo, vss) * V(vo, vss) + clamp)
               - (1 - on) * g_off * V(vo, vss);
        I(vo, vss) <+ ddt(cm_scale * V(vo, vss)) - cm_scale * rate;

        // sallen-key filter on outp - vcm = Vo + dcm, two states
        w0 = 2 * `M_PI * f0;
        I(flt_1, vss) <+ ddt(cs_scale * V(flt_1, vss)) - cs_scale * w0 * V(flt_2, vss);
        I(flt_2, vss) <+ ddt(cs_scale * V(flt_2, vss))
                         - cs_scale * w0 * (on * (V(vo, vss) + dcm) - V(flt_1, vss) - V(flt_2, vss) / qf);

        // outputs, pulled to vss with en low
        I(vout, vss) <+ (V(vout, vss) - on * (vcm0 + V(flt_1, vss) + vos)) / rout;
        I(vcm, vss) <+ (V(vcm, vss) - on * vcm0) / rout;

        // supply and reference
        I(vdd, vss) <+ on * idd + (1 - on) * idd_off;
        I(iref, vss) <+ on * V(iref, vss) * iref_nominal / vcm0 + (1 - on) * V(iref, vss) / r_off;
    end
endmodule
