// ---------------------------------------------------------------------------
// coarse_stage.va   Coarse stage behavioural model, 0 or 16.9 dB
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module coarse_stage(vdd, vss, inp, inn, outp, outn, coarse, pd);
    inout vdd, vss, inp, inn, outp, outn, coarse, pd;
    electrical vdd, vss, inp, inn, outp, outn, coarse, pd;
    electrical bs, loopp, loopn, ya, yx;

    // gain law
    parameter real wc    = 3          from (-inf:4);

    // follower loop: node A pole and X pole
    parameter real gm_fb = 0.45e-3    from (0:inf);
    parameter real ca0   = 2.4e-12    from (0:inf);
    parameter real cc1   = -1.8e-12;
    parameter real tx0   = 0.1e-9     from (0:inf);
    parameter real txc1  = 0;

    // class-AB transfer
    parameter real iq    = 42.5e-6    from (0:inf);
    parameter real k3    = 0;

    // input: X node conductance and loop conductance behind its time constant
    parameter real vin   = 1.68;
    parameter real gx    = 0          from [0:inf);
    parameter real gl0   = 5e-3       from (0:inf);
    parameter real glc1  = 0;
    parameter real tl0   = 0.1e-9     from (0:inf);
    parameter real tlc1  = 0;

    // output
    parameter real vout  = 1.65;
    parameter real rout  = 1e7        from (0:inf);
    parameter real icm   = 0;

    // word change
    parameter real tau   = 2e-9       from (0:inf);
    parameter real qinj  = 0;

    // pins
    parameter real vsw   = 0.05       from (0:inf);

    // State scales
    // Signal states are held in microamperes, so that the node tolerances
    // of the simulator resolve them. Every ddt has a constant factor, because
    // a ddt multiplied by a state-dependent factor made ngspice crawl at
    // picosecond time steps.
    localparam real iunit = 1e-6;
    localparam real tp0   = 1e-9;

    real half, c, p, b;
    real x, xe, cae, tae, txe, gle, tle;
    real vp, vn, ip, in, id, g, u, y, iinj;

    analog function real level;
        input v, half, width;
        real v, half, width;
        level = 0.5*(1 + tanh((v - half)/width));
    endfunction

    analog begin
        // pins
        half = V(vdd, vss)/2;
        c    = level(V(coarse, vss), half, vsw);
        p    = level(V(pd, vss), half, vsw);

        // word change
        // The division, the capacitor array and the loop follow the bit
        // with tau.
        I(bs) <+ V(bs) - c;
        I(bs) <+ tau*ddt(V(bs));
        b   = V(bs);
        x   = wc*c/4;
        xe  = wc*b/4;
        cae = ca0 + cc1*b;
        tae = cae/(gm_fb*(1 - xe));
        txe = tx0 + txc1*b;
        gle = gl0 + glc1*b;
        tle = tl0 + tlc1*b;

        // inputs, loop branch ib + tl ddt(ib) = gl v, times tp0/tl
        vp = V(inp, vss) - vin;
        vn = V(inn, vss) - vin;
        I(loopp) <+ tp0/tle*(V(loopp) - gle*vp/iunit);
        I(loopp) <+ tp0*ddt(V(loopp));
        I(loopn) <+ tp0/tle*(V(loopn) - gle*vn/iunit);
        I(loopn) <+ tp0*ddt(V(loopn));
        ip = gx*vp + iunit*V(loopp);
        in = gx*vn + iunit*V(loopn);
        I(inp, vss) <+ ip;
        I(inn, vss) <+ in;
        id = (ip - in)/2;

        // gain and class-AB transfer
        g = (1 + xe)/(1 - xe);
        u = g*id*(1 + k3*(id/iq)*(id/iq));

        // node A pole, then X pole, each y + t ddt(y) = u, times tp0/t
        I(ya) <+ tp0/tae*(V(ya) - u/iunit);
        I(ya) <+ tp0*ddt(V(ya));
        I(yx) <+ tp0/txe*(V(yx) - V(ya));
        I(yx) <+ tp0*ddt(V(yx));
        y = iunit*V(yx);

        // switch charge, ddt(xe) from its state equation
        iinj = qinj*(x - xe)/tau;

        // outputs
        I(outp, vss) <+ (V(outp, vss) - vout)/rout - (1 - p)*(icm + y + iinj);
        I(outn, vss) <+ (V(outn, vss) - vout)/rout - (1 - p)*(icm - y + iinj);
    end
endmodule
