`include "constants.vams"
`include "disciplines.vams"

module dipper_wake_channel(in, comp, vss);
    inout in, comp, vss;
    electrical in, comp, vss;
    electrical amp, out, inp, inn, base, tap, decision;

    // PREAMPLIFIER
    parameter real cf = 8.5e-15 from (0:inf);         // feedback capacitor
    parameter real cin = 0.1e-12 from [0:inf);        // input gate and wiring beside the detector
    parameter real camp = 0.2e-12 from (0:inf);       // capacitance on amp
    parameter real gm = 50e-6 from (0:inf);           // set from the loop's unity-gain frequency
    parameter real gain = 1000 from (1:inf);          // open-loop gain at rest
    parameter real vgain = 1 from (0:inf);            // amp swing at which the gain has halved
    parameter real vrest = 0.2;                       // rest level of in and amp
    parameter real igate = 0 from [0:inf);            // input gate current, out of in

    // DISCHARGE
    parameter real irest = 30e-12 from (0:inf);       // knee current scale at rest
    parameter real vslope = 0.04 from (0:inf);        // exponential slope of the knee against amp - in
    parameter real vthermal = 0.0259 from (0:inf);
    parameter real icap = 250e-12 from (0:inf);       // chain's cap
    parameter real sharpness = 2 from (0:inf);
    parameter real vzero = 0;                         // amp - in that carries no current

    // FOLLOWER
    parameter real follow = 0.85 from (0:inf);
    parameter real rfollow = 85e3 from (0:inf);
    parameter real vout = 0.5;

    // COUPLING
    parameter real cc = 2e-12 from (0:inf);
    parameter real cp = 0.1e-12 from [0:inf);         // inp to ground, beside Cc
    parameter real rb = 1.05e6 from (0:inf);
    parameter real cref = 2.1e-12 from (0:inf);       // all of inn to ground
    parameter real rbref = 1.05e6 from (0:inf);

    // STRING
    // The string from vss is rbottom to base, 16 units to the top step and
    // rtop to vref. The tap reaches its step through rmux.
    parameter real rbottom = 6.9e6 from (0:inf);
    parameter real runit = 22.8e3 from (0:inf);
    parameter real rtop = 0.35e6 from (0:inf);
    parameter real rmux = 40e3 from [0:inf);
    parameter real vbase = 0.68;
    parameter real tap0 = 0.682, tap1 = 0.684, tap2 = 0.687, tap3 = 0.689;
    parameter real tap4 = 0.691, tap5 = 0.694, tap6 = 0.696, tap7 = 0.698;
    parameter real tap8 = 0.700, tap9 = 0.703, tap10 = 0.705, tap11 = 0.707;
    parameter real tap12 = 0.710, tap13 = 0.712, tap14 = 0.714, tap15 = 0.716;
    parameter integer code = 9 from [0:15];

    // COMPARATOR
    parameter real voff = 0;
    parameter real vlin = 1e-3 from (0:inf);          // input span of the first-stage's linear range
    parameter real tcomp = 1e-6 from (0:inf);         // first-order delay
    parameter real vdd = 1.2 from (0:inf);

    real swing, go, vd, udis, idis;
    real rtotal, rstep, zbb, ztt, zbt, det, ybb, ytt, ybt, vtap;

    analog begin
        // TAP AND STRING SOURCE RESISTANCE
        case (code)
            0: vtap = tap0;
            1: vtap = tap1;
            2: vtap = tap2;
            3: vtap = tap3;
            4: vtap = tap4;
            5: vtap = tap5;
            6: vtap = tap6;
            7: vtap = tap7;
            8: vtap = tap8;
            9: vtap = tap9;
            10: vtap = tap10;
            11: vtap = tap11;
            12: vtap = tap12;
            13: vtap = tap13;
            14: vtap = tap14;
            default: vtap = tap15;
        endcase
        rtotal = rbottom + 16 * runit + rtop;
        rstep = rbottom + (code + 1) * runit;
        zbb = rbottom * (rtotal - rbottom) / rtotal;
        zbt = rbottom * (rtotal - rstep) / rtotal;
        ztt = rstep * (rtotal - rstep) / rtotal + rmux;
        det = zbb * ztt - zbt * zbt;
        ybb = ztt / det;
        ytt = zbb / det;
        ybt = -zbt / det;

        // PREAMPLIFIER
        // The output conductance grows with the swing, so the gain, and with it
        // the charge transfer, falls on a large hit.
        swing = V(amp, vss) - vrest;
        go = gm / gain * (1 + swing * swing / (vgain * vgain));
        I(amp, vss) <+ gm * (V(in, vss) - vrest) + go * swing + camp * ddt(V(amp, vss));
        I(in, amp) <+ cf * ddt(V(in, amp));
        I(in, vss) <+ cin * ddt(V(in, vss)) + igate;

        // DISCHARGE
        // The knee is exponential in amp - in until the chain caps the current.
        vd = V(amp, in) - vzero;
        udis = irest * limexp(vd / vslope) * (1 - limexp(-vd / vthermal)) / icap;
        idis = icap * udis / pow(1 + pow(udis * udis, sharpness / 2), 1 / sharpness);
        I(amp, in) <+ idis;

        // FOLLOWER
        I(out, vss) <+ (V(out, vss) - vout - follow * swing) / rfollow;

        // COUPLING
        I(out, inp) <+ cc * ddt(V(out, inp));
        I(inp, vss) <+ cp * ddt(V(inp, vss));
        I(inp, base) <+ V(inp, base) / rb;
        I(inn, vss) <+ cref * ddt(V(inn, vss));
        I(inn, tap) <+ V(inn, tap) / rbref;

        // STRING
        I(base, vss) <+ ybb * (V(base, vss) - vbase) + ybt * (V(tap, vss) - vtap);
        I(tap, vss) <+ ybt * (V(base, vss) - vbase) + ytt * (V(tap, vss) - vtap);

        // COMPARATOR
        I(decision, vss) <+ V(decision, vss) - tanh((V(inp, inn) - voff) / vlin) + tcomp * ddt(V(decision, vss));
        V(comp, vss) <+ 0.5 * vdd * (1 + tanh(V(decision, vss) / 0.01));
    end
endmodule
