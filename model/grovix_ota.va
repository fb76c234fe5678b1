// grovix_ota: behavioural model of grovix_core (bias, OTA and offset trim) for OpenVAF

`include "constants.vams"
`include "disciplines.vams"

module grovix_ota(inp, inn, out, ibias, en, trim0, trim1, trim2, trim3, trim4, trim5, trim6, vdd, vss);
    inout inp, inn, out, ibias, en, trim0, trim1, trim2, trim3, trim4, trim5, trim6, vdd, vss;
    electrical inp, inn, out, ibias, en, trim0, trim1, trim2, trim3, trim4, trim5, trim6, vdd, vss;
    electrical fold;

    // small signal
    parameter real a0 = 2000 from (1:inf);          // open-loop DC gain
    parameter real gm = 500e-6 from (0:inf);        // input transconductance, A/V
    parameter real tau2 = 4e-9 from (0:inf);        // second pole, at the folding node, s

    // large signal
    parameter real itail = 100e-6 from (0:inf);     // input pair's tail current
    parameter real isource = 50e-6 from (0:inf);    // largest current into out
    parameter real cgate = 0 from [0:inf);          // gates of the pair's off side to the tail, F
    parameter real vfold = 1.0 from (0:inf);        // folding node excursion, input referred, V
    parameter real vlow = 0.2 from [0:inf);         // lowest output, above vss
    parameter real vhigh = 0.3 from [0:inf);        // highest output, below vdd
    parameter real vknee = 20e-3 from (0:inf);      // width of every limit's knee, V
    parameter real gclamp = 1e-3 from (0:inf);      // output slope beyond a limit, A/V

    // static
    parameter real vos = 0;                          // input offset with out at vref
    parameter real vref = 1.0;                       // output level at which vos holds
    parameter real trim_step = 0;                    // input offset per trim code, V
    parameter real rbias = 100e3 from (0:inf);      // ibias pin, reference diode's V/I
    parameter real ven = 0.5 from (0:1);            // en and trim threshold, share of vdd

    localparam real gleak = 1e-12;
    localparam real stiffness = 100;                // folding node clamp slope, in units of gm
    localparam real enknee = 0.05;                  // width of the logic threshold, V

    real threshold, enable, magnitude, sign, code, vid, input_current, output_current, excursion, top;

    analog function real softplus;
        input x, knee;
        real x, knee;
        begin
            if (x > 0)
                softplus = x + knee * ln(1 + exp(-x / knee));
            else
                softplus = knee * ln(1 + exp(x / knee));
        end
    endfunction

    analog function real limit;
        input x, high, low;
        real x, high, low;
        begin
            if (x >= 0)
                limit = high * tanh(x / high);
            else
                limit = low * tanh(x / low);
        end
    endfunction

    analog function real high;
        input v, threshold, knee;
        real v, threshold, knee;
        begin
            high = 0.5 * (1 + tanh((v - threshold) / knee));
        end
    endfunction

    analog begin
        threshold = ven * V(vdd, vss);
        enable = high(V(en, vss), threshold, enknee);

        // trim code, trim6 the sign
        magnitude = high(V(trim0, vss), threshold, enknee) + 2 * high(V(trim1, vss), threshold, enknee)
            + 4 * high(V(trim2, vss), threshold, enknee) + 8 * high(V(trim3, vss), threshold, enknee)
            + 16 * high(V(trim4, vss), threshold, enknee) + 32 * high(V(trim5, vss), threshold, enknee);
        sign = 1 - 2 * high(V(trim6, vss), threshold, enknee);
        code = sign * magnitude;

        // input pair, limited by the tail
        vid = V(inp, inn) + vos + trim_step * code;
        input_current = enable * limit(gm * vid, itail, itail);

        // With inn more than itail/gm above inp, the inn side of the pair is off and its
        // gates see the tail, which follows inp, through the accumulated channel. Their
        // charge is taken from inn, so a falling step pulls out down at once and then
        // loads it while it slews. Below that drive the charge is nil, so the small
        // signal and the rising step are left alone.
        I(inn, vss) <+ ddt(cgate * softplus(V(inn, inp) - itail / gm, vknee));

        // Folding node, held as its input-referred voltage. Its output cascode passes at
        // most isource, so a rising step charges it well past its small-signal swing,
        // and the output overshoots while it recovers. The sink side follows the pair
        // through the NMOS mirror and has no limit of its own.
        if (V(fold) >= 0)
            output_current = isource * tanh(gm * V(fold) / isource);
        else
            output_current = gm * V(fold);
        I(fold) <+ ddt(gm * tau2 * V(fold)) + output_current - input_current;
        excursion = softplus(V(fold) - vfold, vknee) - softplus(-vfold - V(fold), vknee);
        I(fold) <+ stiffness * gm * excursion;

        // output node
        I(vss, out) <+ output_current;
        I(out, vss) <+ enable * gm / a0 * (V(out, vss) - vref);

        // swing limits
        top = V(vdd, vss) - vhigh;
        I(out, vss) <+ enable * gclamp * (softplus(V(out, vss) - top, vknee) - softplus(vlow - V(out, vss), vknee));

        I(out, vss) <+ gleak * V(out, vss);
        I(fold) <+ gleak * V(fold);
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
