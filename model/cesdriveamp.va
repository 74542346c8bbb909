// Behavioural model of the cesdriveamp driver between its pins, fitted at one corner.
`include "constants.vams"
`include "disciplines.vams"

module cesdriveamp(inp, inn, out, vdd, vss);
    inout inp, inn, out, vdd, vss;
    electrical inp, inn, out, vdd, vss;
    electrical first, pair, slope, noisy, slow, lagged;

    // INPUT
    parameter real vos = 0 from (-0.1:0.1);                 // input offset, V
    parameter real white = 1e-17 from [0:inf);              // white input noise, V^2/Hz
    parameter real flicker = 0 from [0:inf);                // 1/f input noise at 1 Hz, V^2/Hz

    // LINEAR PART
    parameter real gain = 1e4 from (1:inf);                 // DC gain
    parameter real fpole = 1e3 from (0:inf);                // dominant pole, Hz
    parameter real fpair = 50e6 from (0:inf);               // non-dominant pair, Hz
    parameter real damping = 0.7 from (0:inf);              // non-dominant pair damping
    parameter real tzero = 0 from (-1e-6:1e-6);             // zero time constant, s (positive: left half plane)

    // LARGE SIGNAL
    parameter real slew_up = 40e6 from (0:inf);             // stage-1 slew, rising, V/s
    parameter real slew_down = 40e6 from (0:inf);           // stage-1 slew, falling, V/s
    parameter real creep = 0 from [0:1);                    // slow input error per rising input error
    parameter real tcreep = 100e-9 from (0:inf);            // time constant of the slow input error, s
    parameter real source = 1e-3 from (0:inf);              // output stage source current at out = vss, A
    parameter real rsource = 1e5 from (0:inf);              // source current's output resistance, ohm
    parameter real sink = 5e-3 from (0:inf);                // output stage sink current, A
    parameter real cout = 5e-12 from [0:inf);               // capacitance at out, the compensation's share, F
    parameter real low = 0.05 from [0:inf);                 // lowest output above vss, V
    parameter real high = 0.3 from [0:inf);                 // highest output below vdd, V
    parameter real quiescent = 1e-3 from [0:inf);           // supply current, output current included, A

    // Internal scaling: the first node carries the output target in volts over a fixed
    // 1 pF, and the output follower is stiff enough that its pole sits above 10 GHz
    // with 15 pF, so the fitted loaded response is not loaded twice.
    localparam real cfirst = 1e-12;
    localparam real gfollow = 1.0;
    localparam real vsoft = 0.01;                           // knee of the soft limits, V
    localparam real gclamp = 1e-3;
    localparam real isoft = 1e-6;                           // knee of the source limit at zero, A
    localparam real vblock = 0.3;                           // out above its target that stops stage 1, V
    localparam real vrisen = 0.02;                          // input rise that lets the slow error grow, V

    // ln(1 + exp(x)) without overflow; limexp would bend it below x for x over 80
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    real rfirst, gm, iup, idown, drive, ifirst, error, risen, creep_gain, lift, block;
    real wn, vmid, target, follow, limit_src, iout, ipos, ineg, vtop, vbottom, excess;

    analog begin
        // INPUT NOISE AND OFFSET
        V(noisy) <+ white_noise(white, "white") + flicker_noise(flicker, 1.0, "flicker");

        // NON-DOMINANT PAIR AND ZERO
        wn = 2 * `M_PI * fpair;
        // slope carries the pair's rate of change over wn, in volts
        I(pair) <+ cfirst * ddt(V(pair)) - cfirst * wn * V(slope);
        I(slope) <+ cfirst * ddt(V(slope)) - cfirst * wn * (V(first) - V(pair) - 2 * damping * V(slope));
        target = V(pair) + tzero * wn * V(slope);

        // SLOW INPUT ERROR
        // A share of a rising input error settles with tcreep, so the output creeps in from
        // above after a large rising step. It grows only while inp has just risen, because
        // falling steps and kicks at out leave no such tail.
        error = V(inp, inn) + vos + V(noisy);
        I(lagged) <+ cfirst * ddt(V(lagged)) + cfirst / tcreep * (V(lagged) - V(inp));
        risen = (V(inp) - V(lagged) - vrisen) / vsoft;
        risen = (risen < -40) ? 0 : 1 / (1 + exp(-risen));
        creep_gain = (error > 0) ? creep * risen : 0;
        I(slow) <+ cfirst * ddt(V(slow)) + cfirst / tcreep * (V(slow) - creep_gain * error);

        // STAGE 1
        // When the sampling capacitor pushes out above its target faster than the sink follows,
        // the compensation lifts the folding node and stage 1 stops charging it, so the target
        // holds until out is back.
        rfirst = 1.0 / (2 * `M_PI * fpole * cfirst);
        gm = gain / rfirst;
        iup = slew_up * cfirst;
        idown = slew_down * cfirst;
        drive = gm * (error + V(slow));
        if (drive > 0)
            ifirst = iup * tanh(drive / iup);
        else
            ifirst = idown * tanh(drive / idown);
        lift = (V(out) - target - vblock) / vsoft;
        block = (lift > 40) ? 0 : 1 / (1 + exp(lift));
        ifirst = ifirst * block;
        vmid = 0.5 * (V(vdd) + V(vss));
        vtop = V(vdd) - high;
        vbottom = V(vss) + low;
        I(first) <+ -ifirst + cfirst * ddt(V(first)) + (V(first) - vmid) / rfirst;

        // SOFT LIMITS on the output target
        I(first) <+ gclamp * vsoft * softplus((V(first) - vtop) / vsoft);
        I(first) <+ -gclamp * vsoft * softplus((vbottom - V(first)) / vsoft);

        // OUTPUT STAGE
        // The source limit falls with the output level through rsource, and the divider's
        // current comes out of it outside the model.
        follow = gfollow * (target - V(out));
        limit_src = source - V(out, vss) / rsource;
        limit_src = isoft * softplus(limit_src / isoft);
        if (follow > 0)
            iout = limit_src * tanh(follow / limit_src);
        else
            iout = sink * tanh(follow / sink);
        ipos = 0.5 * (iout + sqrt(iout * iout + 1e-18));
        ineg = ipos - iout;
        I(vdd, out) <+ ipos;
        I(out, vss) <+ ineg;
        I(out, vss) <+ cout * ddt(V(out, vss));

        // SUPPLY
        // The output stage is class A, so the current it sources comes out of its standing
        // current and the supply stays at quiescent. Only a source current above quiescent
        // adds to the supply.
        excess = isoft * softplus((ipos - quiescent) / isoft);
        I(vdd, vss) <+ quiescent - ipos + excess;
    end
endmodule
