// grovix_ota: behavioural model of grovix_core (bias and OTA) for OpenVAF

`include "constants.vams"
`include "disciplines.vams"

module grovix_ota(inp, inn, out, ibias, en, vdd, vss);
    inout inp, inn, out, ibias, en, vdd, vss;
    electrical inp, inn, out, ibias, en, vdd, vss;
    electrical fold;

    // small signal
    parameter real a0 = 2000 from (1:inf);          // open-loop DC gain
    parameter real gm = 500e-6 from (0:inf);        // input transconductance, A/V
    parameter real tau2 = 4e-9 from (0:inf);        // second pole, at the folding node, s

    // large signal
    parameter real itail = 100e-6 from (0:inf);     // largest input pair current
    parameter real isource = 50e-6 from (0:inf);    // largest current into out
    parameter real isink = 100e-6 from (0:inf);     // largest current out of out
    parameter real vfold = 1.0 from (0:inf);        // folding node excursion, input referred, V
    parameter real vlow = 0.2 from [0:inf);         // lowest output, above vss
    parameter real vhigh = 0.3 from [0:inf);        // highest output, below vdd
    parameter real vknee = 20e-3 from (0:inf);      // width of every limit's knee, V
    parameter real gclamp = 1e-3 from (0:inf);      // output slope beyond a limit, A/V

    // static
    parameter real vos = 0;                          // input offset with out at vref
    parameter real vref = 1.0;                       // output level at which vos holds
    parameter real rbias = 100e3 from (0:inf);      // ibias pin, reference diode's V/I
    parameter real ven = 0.5 from (0:1);            // en threshold, share of vdd

    localparam real gleak = 1e-12;
    localparam real stiffness = 100;                // folding node clamp slope, in units of gm
    localparam real enknee = 0.05;                  // width of the en threshold, V

    real vid, input_current, output_current, enable, excursion, top;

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

    analog begin
        enable = 0.5 * (1 + tanh((V(en, vss) - ven * V(vdd, vss)) / enknee));

        // input pair, limited by the tail
        vid = V(inp, inn) + vos;
        input_current = enable * limit(gm * vid, itail, itail);

        // Folding node, held as its input-referred voltage. Its cascode passes at most
        // isource or isink, so a slewing input charges it well past its small-signal
        // swing, and the output overshoots while it recovers.
        output_current = limit(gm * V(fold), isource, isink);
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
