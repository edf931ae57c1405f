// Baseband equivalent of the Dolvik I branch: Gm, quad and TIA seen from the IF.

`include "constants.vams"
`include "disciplines.vams"

module dolvik_bb(inp, inn, outp, outn, g1, g0, vss);
    inout inp, inn, outp, outn, g1, g0, vss;
    electrical inp, inn, outp, outn, g1, g0, vss;
    electrical x, y;

    // GAIN PLAN, PER CODE
    // Gm: differential output current over differential input voltage (g1 of the equation; the pins
    // G1 and G0 take the names g1 and g0 here), and its cubic term g3
    parameter real gm1_00 = 3.2e-3 from (0:inf);
    parameter real gm1_01 = 3.2e-3 from (0:inf);
    parameter real gm1_10 = 12.8e-3 from (0:inf);
    parameter real gm1_11 = 12.8e-3 from (0:inf);
    parameter real gm3_00 = 0;
    parameter real gm3_01 = 0;
    parameter real gm3_10 = 0;
    parameter real gm3_11 = 0;
    // quad: IF current over (2/pi) times the Gm's RF current
    parameter real eta_00 = 1 from (0:inf);
    parameter real eta_01 = 1 from (0:inf);
    parameter real eta_10 = 1 from (0:inf);
    parameter real eta_11 = 1 from (0:inf);
    // TIA: feedback resistor and capacitor, the OTA's second pole, and the output limit
    parameter real rf_00 = 1e3 from (0:inf);
    parameter real rf_01 = 2e3 from (0:inf);
    parameter real rf_10 = 1e3 from (0:inf);
    parameter real rf_11 = 2e3 from (0:inf);
    parameter real cf_00 = 6.6e-12 from (0:inf);
    parameter real cf_01 = 3.3e-12 from (0:inf);
    parameter real cf_10 = 6.6e-12 from (0:inf);
    parameter real cf_11 = 3.3e-12 from (0:inf);
    parameter real fp2_00 = 200e6 from (0:inf);
    parameter real fp2_01 = 200e6 from (0:inf);
    parameter real fp2_10 = 200e6 from (0:inf);
    parameter real fp2_11 = 200e6 from (0:inf);
    parameter real vlim_00 = 0.6 from (0:inf);
    parameter real vlim_01 = 0.6 from (0:inf);
    parameter real vlim_10 = 0.6 from (0:inf);
    parameter real vlim_11 = 0.6 from (0:inf);
    parameter real vknee_00 = 0.4 from (0:inf);
    parameter real vknee_01 = 0.4 from (0:inf);
    parameter real vknee_10 = 0.4 from (0:inf);
    parameter real vknee_11 = 0.4 from (0:inf);

    // input: the differential resistance whose divider with the 100 Ohm source has the magnitude of the
    // branch's at the RF (the pins' phase is not kept: the model's gain is referred to its pins)
    parameter real rin_00 = 1e9 from (0:inf);
    parameter real rin_01 = 1e9 from (0:inf);
    parameter real rin_10 = 1e9 from (0:inf);
    parameter real rin_11 = 1e9 from (0:inf);

    // PINS
    parameter real vdd = 1.2 from (0:inf);        // logic level of G1 and G0
    parameter real vcm = 0.3;                     // output common mode
    parameter real rout = 10 from (0:inf);        // output resistance, each side

    // parameter of the code G1 G0, by weights that are 0 or 1 at the logic levels
    analog function real pick;
        input w1, w0, p00, p01, p10, p11;
        real w1, w0, p00, p01, p10, p11;
        pick = (1 - w1) * (1 - w0) * p00 + (1 - w1) * w0 * p01 + w1 * (1 - w0) * p10 + w1 * w0 * p11;
    endfunction

    real w1, w0, v, i, rin, gm1, gm3, eta, rf, cf, fp2, vlim, vknee, u, vo;

    analog begin
        w1 = 0.5 * (1 + tanh((V(g1, vss) - vdd / 2) / (0.02 * vdd)));
        w0 = 0.5 * (1 + tanh((V(g0, vss) - vdd / 2) / (0.02 * vdd)));
        rin = pick(w1, w0, rin_00, rin_01, rin_10, rin_11);
        gm1 = pick(w1, w0, gm1_00, gm1_01, gm1_10, gm1_11);
        gm3 = pick(w1, w0, gm3_00, gm3_01, gm3_10, gm3_11);
        eta = pick(w1, w0, eta_00, eta_01, eta_10, eta_11);
        rf = pick(w1, w0, rf_00, rf_01, rf_10, rf_11);
        cf = pick(w1, w0, cf_00, cf_01, cf_10, cf_11);
        fp2 = pick(w1, w0, fp2_00, fp2_01, fp2_10, fp2_11);
        vlim = pick(w1, w0, vlim_00, vlim_01, vlim_10, vlim_11);
        vknee = min(pick(w1, w0, vknee_00, vknee_01, vknee_10, vknee_11), 0.99 * vlim);

        // input: v / rin drawn from the pins
        v = V(inp, inn);
        I(inp, inn) <+ v / rin;

        // Gm and quad: i = (2/pi) eta (g1 v + g3 v^3)
        i = 2 / `M_PI * eta * (gm1 * v + gm3 * v * v * v);

        // TIA: i into R_F || C_F
        I(vss, x) <+ i;
        I(x, vss) <+ V(x, vss) / rf + cf * ddt(V(x, vss));

        // OTA's second pole, in unit conductance
        I(y, vss) <+ V(y, vss) - V(x, vss) + ddt(V(y, vss)) / (2 * `M_PI * fp2);

        // soft output limit: linear up to the knee, then a tanh towards the limit
        u = V(y, vss);
        if (abs(u) <= vknee)
            vo = u;
        else
            vo = (u > 0 ? 1 : -1) * (vknee + (vlim - vknee) * tanh((abs(u) - vknee) / (vlim - vknee)));

        I(outp, vss) <+ (V(outp, vss) - vcm - vo / 2) / rout;
        I(outn, vss) <+ (V(outn, vss) - vcm + vo / 2) / rout;
    end
endmodule
