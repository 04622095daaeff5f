// cgm_buffer behavioural model

`include "constants.vams"
`include "disciplines.vams"

module cgm_buffer(VDD, VSS, IN, OUT, FB);
    inout VDD, VSS, IN, OUT, FB;
    electrical VDD, VSS, IN, OUT, FB;
    electrical n1, n2, slope, n3;

    // input gm over common mode: gm = sum gk x^k, x = (vcm - VDD/2) / (VDD/2)
    parameter real g0 = 130e-6;
    parameter real g1 = 0;
    parameter real g2 = 0;
    parameter real g3 = 0;
    parameter real g4 = 0;
    parameter real g5 = 0;
    parameter real g6 = 0;
    parameter real vcm_low = 0.1;
    parameter real vcm_high_drop = 0.1;

    // summing stage: transimpedance, dominant pole, slew current
    parameter real r1 = 7.7e7 from (0:inf);
    parameter real f1 = 2e3 from (0:inf);
    parameter real isr = 30e-6 from (0:inf);

    // pole pair, zero and pole of the loop above the dominant one
    parameter real f0 = 120e6 from (0:inf);
    parameter real q = 0.65 from (0:inf);
    parameter real tz = 0;
    parameter real f3 = 1e9 from (0:inf);

    // loop gain lost near each rail: 1 - knee exp(-distance / width)
    parameter real knee_low = 0 from [0:inf);
    parameter real knee_low_width = 0.05 from (0:inf);
    parameter real knee_high = 0 from [0:inf);
    parameter real knee_high_width = 0.05 from (0:inf);

    // output limits, output resistance, quiescent current, offset
    parameter real out_low = 0.05;
    parameter real out_high_drop = 0.05;
    parameter real limit_width = 0.01 from (0:inf);
    parameter real rout = 1 from (0:inf);
    parameter real iq = 460e-6;
    parameter real vos = 0;

    real supply, vcm, x, gm, keep, vd, i1, target, lo, hi, over, under;

    analog begin
        supply = V(VDD, VSS);

        // gm at the input common mode, held inside the fitted window
        // The supply is floored in the divisor: it starts at zero in the first Newton step.
        vcm = 0.5 * (V(IN, VSS) + V(FB, VSS));
        vcm = min(max(vcm, vcm_low), supply - vcm_high_drop);
        x = (vcm - 0.5 * supply) / (0.5 * max(supply, 1.0));
        gm = g0 + x * (g1 + x * (g2 + x * (g3 + x * (g4 + x * (g5 + x * g6)))));

        // loop gain kept at the output's level, floored where the output is driven past a rail
        keep = 1 - knee_low * exp(-V(OUT, VSS) / knee_low_width)
               - knee_high * exp(-V(VDD, OUT) / knee_high_width);
        keep = max(keep, 0.05);

        // input pair current, limited to the slew current
        vd = V(IN, FB) - vos;
        i1 = keep * isr * tanh(gm * vd / isr);

        // summing node: A0 = gm r1, dominant pole f1
        I(n1, VSS) <+ -i1 + V(n1, VSS) / r1 + ddt(V(n1, VSS)) / (`M_TWO_PI * f1 * r1);

        // pole pair: v2 + v2' / (q w0) + v2'' / w0^2 = v1
        I(slope, VSS) <+ V(slope, VSS) - ddt(V(n2, VSS));
        I(n2, VSS) <+ V(n2, VSS) - V(n1, VSS) + ddt(V(n2, VSS)) / (q * `M_TWO_PI * f0)
                      + ddt(V(slope, VSS)) / pow(`M_TWO_PI * f0, 2);

        // zero and pole: v3 + v3' / w3 = v2 + tz v2'
        I(n3, VSS) <+ V(n3, VSS) - V(n2, VSS) - tz * ddt(V(n2, VSS))
                      + ddt(V(n3, VSS)) / (`M_TWO_PI * f3);

        // output about mid-supply, softly limited
        target = 0.5 * supply + V(n3, VSS);
        lo = out_low;
        hi = supply - out_high_drop;
        over = (target - hi) / limit_width;
        under = (lo - target) / limit_width;
        if (over > 0)
            over = over + ln(1 + exp(-over));
        else
            over = ln(1 + exp(over));
        if (under > 0)
            under = under + ln(1 + exp(-under));
        else
            under = ln(1 + exp(under));
        target = target - limit_width * (over - under);
        I(OUT, VSS) <+ (V(OUT, VSS) - target) / rout;

        // quiescent current
        I(VDD, VSS) <+ iq;
    end
endmodule
