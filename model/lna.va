`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, out);
    inout rfin, out;
    electrical rfin, out;
    electrical core_in, core_linear, state0, state1, state2, state3, shaped;

    // INPUT
    parameter real rin = 50 from (0:inf);           // input resistance at the band centre
    parameter real in2 = 0 from [0:inf);            // input noise current density, A^2/Hz

    // CORE DRIVE FROM THE INPUT NODE, gin (1 + s/wz) / (1 + s/wp)
    parameter real gin = 1 from (0:inf);
    parameter real fzero = 1e12 from (0:inf);
    parameter real fpole = 1e12 from (0:inf);

    // RF OVER DC TRANSCONDUCTANCE, grf (1 + s/wz) / (1 + s/wp)
    parameter real grf = 1 from (0:inf);
    parameter real frf_zero = 1e12 from (0:inf);
    parameter real frf_pole = 1e12 from (0:inf);

    // CORE CURRENT
    parameter real a1 = 0;                          // A/V
    parameter real a2 = 0;                          // A/V^2
    parameter real a3 = 0;                          // A/V^3

    // SUM NODE TO BUFFER GATE, N(p) / D(p) with p = s / (2 pi fnorm)
    parameter real fnorm = 10e9 from (0:inf);
    parameter real n0 = 0;                          // ohm
    parameter real n1 = 0;
    parameter real n2 = 0;
    parameter real n3 = 0;
    parameter real d1 = 0;
    parameter real d2 = 0;
    parameter real d3 = 0;
    parameter real d4 = 0;

    // BUFFER
    parameter real b1 = 0;                          // drain current, A/V
    parameter real b2 = 0;                          // A/V^2
    parameter real b3 = 0;                          // A/V^3, on the shaped gate voltage
    parameter real rout = 1e3 from (0:inf);
    parameter real cout = 0 from [0:inf);

    // OUTPUT STAGE CUBIC, ON THE GATE VOLTAGE THROUGH (b3_shelf + s/ws) / (1 + s/ws)
    parameter real b3_shelf = 1 from [0:inf);
    parameter real fshelf = 5.73e9 from (0:inf);

    real tnorm, u, core_current, gate, buffer_current;

    analog begin
        tnorm = 1 / (2 * `M_PI * fnorm);

        I(rfin) <+ V(rfin) / rin;
        I(rfin) <+ white_noise(in2, "input");

        I(core_in) <+ V(core_in) + ddt(V(core_in)) / (2 * `M_PI * fpole)
                      - gin * (V(rfin) + ddt(V(rfin)) / (2 * `M_PI * fzero));
        u = V(core_in);

        // The linear term takes the RF transconductance, and the products
        // keep the DC fit's, because the gate swings that make them are the
        // ones that the coupling ratios of the fit describe.
        I(core_linear) <+ V(core_linear) + ddt(V(core_linear)) / (2 * `M_PI * frf_pole)
                          - grf * (u + ddt(u) / (2 * `M_PI * frf_zero));
        core_current = a1 * V(core_linear) + a2 * u * u + a3 * u * u * u;

        // state0 is the core current through 1/D(p), state1 to state3 its scaled derivatives
        I(state1) <+ V(state1) - tnorm * ddt(V(state0));
        I(state2) <+ V(state2) - tnorm * ddt(V(state1));
        I(state3) <+ V(state3) - tnorm * ddt(V(state2));
        I(state0) <+ V(state0) + d1 * V(state1) + d2 * V(state2) + d3 * V(state3)
                     + d4 * tnorm * ddt(V(state3)) - core_current;
        gate = -(n0 * V(state0) + n1 * V(state1) + n2 * V(state2) + n3 * V(state3));

        I(shaped) <+ V(shaped) + ddt(V(shaped)) / (2 * `M_PI * fshelf)
                     - (b3_shelf * gate + ddt(gate) / (2 * `M_PI * fshelf));
        buffer_current = b1 * gate + b2 * gate * gate + b3 * V(shaped) * V(shaped) * V(shaped);
        I(out) <+ buffer_current + V(out) / rout + cout * ddt(V(out));
    end
endmodule
