// ---------------------------------------------------------------------------
// fine_stage.va   Fine stage behavioural model, 0 to 16.9 dB
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module fine_stage(vdd, vss, inp, inn, outp, outn, fine0, fine1, fine2, pd);
    inout vdd, vss, inp, inn, outp, outn, fine0, fine1, fine2, pd;
    electrical vdd, vss, inp, inn, outp, outn, fine0, fine1, fine2, pd;
    electrical bs0, bs1, bs2, loopp, loopn, ya, yx;

    // gain law
    parameter real w0    = 1;
    parameter real w1    = 2;
    parameter real w2    = 4;

    // follower loop: node A pole and X pole
    parameter real gm_fb = 0.45e-3    from (0:inf);
    parameter real ca0   = 2.4e-12    from (0:inf);
    parameter real cf0   = -0.3e-12;
    parameter real cf1   = -0.6e-12;
    parameter real cf2   = -1.2e-12;
    parameter real tx0   = 0.1e-9     from (0:inf);
    parameter real txf0  = 0;
    parameter real txf1  = 0;
    parameter real txf2  = 0;

    // class-AB transfer
    parameter real iq    = 42.5e-6    from (0:inf);
    parameter real k3    = 0;

    // input: X node conductance and loop conductance behind its time constant
    parameter real vin   = 1.68;
    parameter real gx    = 0          from [0:inf);
    parameter real gl0   = 5e-3       from (0:inf);
    parameter real glf0  = 0;
    parameter real glf1  = 0;
    parameter real glf2  = 0;
    parameter real tl0   = 0.1e-9     from (0:inf);
    parameter real tlf0  = 0;
    parameter real tlf1  = 0;
    parameter real tlf2  = 0;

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

    real half, d0, d1, d2, p, e0, b0, b1, b2;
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
        d0   = level(V(fine0, vss), half, vsw);
        d1   = level(V(fine1, vss), half, vsw);
        d2   = level(V(fine2, vss), half, vsw);
        p    = level(V(pd, vss), half, vsw);

        // code 7 acts as 6
        e0 = d0*(1 - d1*d2);

        // word change
        // The division, the capacitor array and the loop follow the bits
        // with tau.
        I(bs0) <+ V(bs0) - e0;
        I(bs0) <+ tau*ddt(V(bs0));
        I(bs1) <+ V(bs1) - d1;
        I(bs1) <+ tau*ddt(V(bs1));
        I(bs2) <+ V(bs2) - d2;
        I(bs2) <+ tau*ddt(V(bs2));
        b0  = V(bs0);
        b1  = V(bs1);
        b2  = V(bs2);
        x   = (w0*e0 + w1*d1 + w2*d2)/8;
        xe  = (w0*b0 + w1*b1 + w2*b2)/8;
        cae = ca0 + cf0*b0 + cf1*b1 + cf2*b2;
        tae = cae/(gm_fb*(1 - xe));
        txe = tx0 + txf0*b0 + txf1*b1 + txf2*b2;
        gle = gl0 + glf0*b0 + glf1*b1 + glf2*b2;
        tle = tl0 + tlf0*b0 + tlf1*b1 + tlf2*b2;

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
