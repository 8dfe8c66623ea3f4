// Current-reuse active inductor at X as its parallel Lp, Rp and Cp (Ou and Ferreira,
// Design considerations of CMOS active inductor for low power applications, Section 2.1).
// The inductor current saturates as a tanh at imax, the signal current that M1 can carry.

`include "constants.vams"
`include "disciplines.vams"

module kobclk_ai(x, ac);
    inout x, ac;
    electrical x, ac;
    electrical flux;

    (* type="instance" *) parameter real lp = 10e-9 from (0:inf);
    (* type="instance" *) parameter real rp = 1e3 from (0:inf);
    (* type="instance" *) parameter real cp = 0 from [0:inf);
    (* type="instance" *) parameter real imax = 1e-3 from (0:inf);

    // V(flux) is the unlimited inductor current in units of iscale, and the flux row is
    // scaled by gscale, which keeps the internal node near a volt and a milliampere.
    parameter real iscale = 1e-3 from (0:inf);
    parameter real gscale = 1e-3 from (0:inf);

    real il;

    analog begin
        il = imax * tanh(V(flux) * iscale / imax);

        // Lp d(iL)/dt = V(x, ac)
        I(flux) <+ gscale * (ddt(lp * iscale * V(flux)) - V(x, ac));

        I(x, ac) <+ il + V(x, ac) / rp + ddt(cp * V(x, ac));
    end
endmodule
