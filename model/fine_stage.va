// ---------------------------------------------------------------------------
// fine_stage.va   Fine stage behavioural model, 0 to 16.9 dB
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module fine_stage(vdd, vss, inp, inn, outp, outn, fine0, fine1, fine2, pd);
    inout vdd, vss, inp, inn, outp, outn, fine0, fine1, fine2, pd;
    electrical vdd, vss, inp, inn, outp, outn, fine0, fine1, fine2, pd;
    electrical xs, cs, ys;

    // gain law
    parameter real w0    = 1;
    parameter real w1    = 2;
    parameter real w2    = 4;

    // pole
    parameter real gm_fb = 0.45e-3   from (0:inf);
    parameter real ca0   = 2.4e-12   from (0:inf);
    parameter real cf0   = -0.3e-12;
    parameter real cf1   = -0.6e-12;
    parameter real cf2   = -1.2e-12;

    // class-AB transfer
    parameter real iq    = 42.5e-6   from (0:inf);
    parameter real k3    = 0;

    // ports
    parameter real vin   = 1.68;
    parameter real rin   = 200       from (0:inf);
    parameter real vout  = 1.65;
    parameter real rout  = 1e7       from (0:inf);
    parameter real icm   = 0;

    // word change
    parameter real tau   = 2e-9      from (0:inf);
    parameter real qinj  = 0;

    // pins
    parameter real vsw   = 0.05      from (0:inf);

    // State scales
    // The signal state is held in microamperes, so that the node tolerances
    // of the simulator resolve it. Every ddt has a constant factor, because
    // a ddt multiplied by a state-dependent factor made ngspice crawl at
    // picosecond time steps.
    localparam real iunit = 1e-6;
    localparam real tp0   = 1e-9;

    real half, d0, d1, d2, p, e0;
    real x, ca, xe, cae;
    real ip, in, id, g, u, fp, y, iinj;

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

        // word
        x  = (w0*e0 + w1*d1 + w2*d2)/8;
        ca = ca0 + cf0*e0 + cf1*d1 + cf2*d2;

        // word change
        // Node cs holds C_A/ca0 - 1, so that its zero start is a valid C_A.
        I(xs) <+ V(xs) - x;
        I(xs) <+ tau*ddt(V(xs));
        I(cs) <+ V(cs) - (ca/ca0 - 1);
        I(cs) <+ tau*ddt(V(cs));
        xe  = V(xs);
        cae = ca0*(1 + V(cs));

        // inputs
        ip = (V(inp, vss) - vin)/rin;
        in = (V(inn, vss) - vin)/rin;
        I(inp, vss) <+ ip;
        I(inn, vss) <+ in;
        id = (ip - in)/2;

        // gain and class-AB transfer
        g = (1 + xe)/(1 - xe);
        u = g*id*(1 + k3*(id/iq)*(id/iq));

        // pole, y + ddt(y)/(2 pi f_p) = u, times 2 pi f_p tp0
        fp = gm_fb*(1 - xe)/(2*`M_PI*cae);
        I(ys) <+ 2*`M_PI*fp*tp0*(V(ys) - u/iunit);
        I(ys) <+ tp0*ddt(V(ys));
        y = iunit*V(ys);

        // switch charge, ddt(xs) from its state equation
        iinj = qinj*(x - xe)/tau;

        // outputs
        I(outp, vss) <+ (V(outp, vss) - vout)/rout - (1 - p)*(icm + y + iinj);
        I(outn, vss) <+ (V(outn, vss) - vout)/rout - (1 - p)*(icm - y + iinj);
    end
endmodule
