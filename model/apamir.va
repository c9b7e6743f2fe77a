`include "constants.vams"
`include "disciplines.vams"

module apamir_va(VDD, VSS, INP, INN, REF, OUT, IREF, EN, TM_OFS, TM_ITAIL, ITEST);
    inout VDD, VSS, INP, INN, REF, OUT, IREF, EN, TM_OFS, TM_ITAIL, ITEST;
    electrical VDD, VSS, INP, INN, REF, OUT, IREF, EN, TM_OFS, TM_ITAIL, ITEST;
    electrical B, FB, NZ;

    // INPUT STAGE
    parameter real itail1 = 1.0551e-6 from (0:inf);     // pair 1's current swing at cm_fit
    parameter real vpair1 = 78.682e-3 from (0:inf);     // pair 1's 2 n UT
    parameter real itail1_cm = -9.9028e-3;              // change of itail1 per volt of INN, relative
    parameter real vpair1_cm = -11.192e-3;              // change of vpair1 per volt of INN, relative
    parameter real cm_fit = 0.15;                       // common mode of the fit
    parameter real itail2 = 1.054e-6 from (0:inf);
    parameter real vpair2 = 78.567e-3 from (0:inf);
    parameter real vos = -76.724e-6;                    // input offset at cm_fit
    parameter real vos_cm = 932.57e-9;                  // change of vos per volt of INN
    parameter real rb = 1.9284e9 from (0:inf);          // front's output resistance at B
    parameter real vb_rest = 463.54e-3;                 // B with both pairs balanced
    parameter real gb = 161.54e-12 from [0:inf);        // leakage from B to VSS
    parameter real ifold = 503.71e-9 from (0:inf);      // most current pushed into B
    parameter real b_low = 54.044e-3;                   // B's lowest level, pulled
    parameter real vswing = 10e-3 from (0:inf);         // softness of the floor at b_low
    parameter real cb = 0.3e-12 from [0:inf);
    parameter real cc = 2.023e-12 from (0:inf);         // Miller capacitance, OUT to NZ
    parameter real rz = 25e3 from [0:inf);              // its nulling resistor, NZ to B

    // OUTPUT STAGE
    parameter real ipull = 1.5391e-6 from (0:inf);      // pull-up current
    parameter real vsat_pull = 38.747e-3 from (0:inf);
    parameter real is_cs = 712.35e-9 from (0:inf);      // common source, EKV specific current
    parameter real vt_cs = 433.28e-3;
    parameter real n_cs = 1.2983 from (0:inf);
    parameter real va_cs = 5.3609 from (0:inf);
    parameter real ut = 25.865e-3 from (0:inf);         // thermal voltage of the fit's corner

    // DIVIDER
    parameter real kdiv = 49.997e-3 from (0:1);         // FB - REF over OUT - REF
    parameter real rdiv = 3.2615e6 from (0:inf);        // OUT to REF

    // SUPPLY, IREF, ITEST
    parameter real iq = 4.026e-6 from [0:inf);          // VDD current besides IREF and the pull-up
    parameter real iref_nom = 1e-6 from (0:inf);
    parameter real iref_vsg = 394.18e-3 from (0:inf);   // VDD - IREF at iref_nom
    parameter real iref_slope = 55.102e-3 from (0:inf);
    parameter real icopy = 992.37e-9 from [0:inf);      // tail 1's copy into ITEST
    parameter real vsat_copy = 50e-3 from (0:inf);
    parameter real vlogic = 30e-3 from (0:inf);         // width of the logic pins' threshold
    parameter real ron_off = 10e3 from (0:inf);         // shutdown pull-downs and pull-ups

    real en, offset_mode, tail_mode, cm, i1, w1, vin, into_b, soft, vg, vd, isink;

    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    analog function real ekv;
        input x;
        real x;
        ekv = softplus(0.5 * x) * softplus(0.5 * x);
    endfunction

    analog begin
        // LOGIC PINS
        en = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / vlogic));
        offset_mode = 0.5 * (1 + tanh((V(TM_OFS, VSS) - 0.5 * V(VDD, VSS)) / vlogic));
        tail_mode = 0.5 * (1 + tanh((V(TM_ITAIL, VSS) - 0.5 * V(VDD, VSS)) / vlogic));

        // INPUT STAGE
        // In the offset test mode pair 1 sees INN on both gates.
        cm = V(INN, VSS) - cm_fit;
        i1 = itail1 * (1 + itail1_cm * cm);
        w1 = vpair1 * (1 + vpair1_cm * cm);
        vin = (1 - offset_mode) * V(INP, INN) + vos + vos_cm * cm;
        into_b = en * (itail2 * tanh(V(FB, REF) / vpair2) - i1 * tanh(vin / w1));

        // output current into B, at most ifold (the fold source), and B no lower than b_low
        soft = 0.02 * ifold;
        into_b = ifold - soft * softplus((ifold - into_b) / soft);
        I(VSS, B) <+ into_b + en * itail1 * limexp((b_low - V(B, VSS)) / vswing);
        I(B, VSS) <+ (V(B, VSS) - vb_rest) / rb + gb * V(B, VSS) + (1 - en) * V(B, VSS) / ron_off;
        I(B, VSS) <+ cb * ddt(V(B, VSS));
        I(B, NZ) <+ V(B, NZ) / rz;
        I(NZ, OUT) <+ cc * ddt(V(NZ, OUT));

        // OUTPUT STAGE
        vg = V(B, VSS);
        vd = V(OUT, VSS);
        isink = is_cs * (ekv((vg - vt_cs) / (n_cs * ut)) - ekv((vg - vt_cs - n_cs * vd) / (n_cs * ut)));
        I(OUT, VSS) <+ isink * limexp(vd / va_cs);
        I(VDD, OUT) <+ en * ipull * (1 - limexp(-V(VDD, OUT) / vsat_pull));

        // DIVIDER
        I(OUT, FB) <+ V(OUT, FB) / (rdiv * (1 - kdiv));
        I(FB, REF) <+ V(FB, REF) / (rdiv * kdiv);

        // SUPPLY AND BIAS PIN
        I(VDD, VSS) <+ en * iq;
        I(VDD, IREF) <+ iref_nom * (limexp((V(VDD, IREF) - iref_vsg) / iref_slope) - exp(-iref_vsg / iref_slope));
        I(VDD, IREF) <+ (1 - en) * V(VDD, IREF) / ron_off;

        // TAIL COPY
        I(VDD, ITEST) <+ en * tail_mode * icopy * (1 - limexp(-V(VDD, ITEST) / vsat_copy));
    end
endmodule
